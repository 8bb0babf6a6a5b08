/* Cells for the tests of bislice.block_timing. Each table samples the
   bilinear function of its arc that tests/test_block_timing.py gives, so
   interpolation and extrapolation have exact values anywhere. The inverter's
   tables and the setup tables take their variables in the other order. */
library (block_timing_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("10, 20");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("10, 20");
    index_2 ("0.1, 0.2");
  }
  lu_table_template (setup) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.2");
    index_2 ("0.1, 0.2");
  }
  type (bus_1_0) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
  }
  cell (flop) {
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 2;
    }
    pin (D) {
      direction : input;
      capacitance : 3.7;
      rise_capacitance : 3.5;
      fall_capacitance : 4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (setup) {
          values ("0.11, 0.13", "0.1, 0.12");
        }
        fall_constraint (setup) {
          values ("0.15, 0.185", "0.15, 0.19");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay) {
          values ("0.37, 0.49", "0.44, 0.58");
        }
        rise_transition (delay) {
          values ("0.1, 0.14", "0.11, 0.15");
        }
        cell_fall (delay) {
          values ("0.38, 0.47", "0.43, 0.53");
        }
        fall_transition (delay) {
          values ("0.09, 0.12", "0.11, 0.14");
        }
      }
    }
  }
  cell (inv) {
    pin (A) {
      direction : input;
      capacitance : 6;
      rise_capacitance : 6.2;
      fall_capacitance : 5.8;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (load_first) {
          values ("0.08, 0.11", "0.1, 0.13");
        }
        rise_transition (load_first) {
          values ("0.055, 0.06", "0.085, 0.09");
        }
        cell_fall (load_first) {
          values ("0.06, 0.09", "0.08, 0.12");
        }
        fall_transition (load_first) {
          values ("0.034, 0.038", "0.054, 0.058");
        }
      }
    }
  }
  cell (pair) {
    bus (D) {
      bus_type : bus_1_0;
      direction : input;
      pin (D[0]) {
        capacitance : 8;
        rise_capacitance : 8.4;
        fall_capacitance : 7.6;
      }
      pin (D[1]) {
        capacitance : 9;
      }
    }
    bus (Q) {
      bus_type : bus_1_0;
      direction : output;
      pin (Q[0]) {
        function : "D[0]";
        timing () {
          related_pin : "D[0]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (delay) {
            values ("0.37, 0.4", "0.41, 0.44");
          }
          rise_transition (delay) {
            values ("0.051, 0.071", "0.052, 0.072");
          }
          cell_fall (delay) {
            values ("0.33, 0.35", "0.36, 0.38");
          }
          fall_transition (delay) {
            values ("0.031, 0.041", "0.032, 0.042");
          }
        }
      }
      pin (Q[1]) {
        function : "D[1]";
        timing () {
          related_pin : "D[1]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (delay) {
            values ("0.37, 0.4", "0.41, 0.44");
          }
          rise_transition (delay) {
            values ("0.051, 0.071", "0.052, 0.072");
          }
          cell_fall (delay) {
            values ("0.33, 0.35", "0.36, 0.38");
          }
          fall_transition (delay) {
            values ("0.031, 0.041", "0.032, 0.042");
          }
        }
      }
    }
  }
}
