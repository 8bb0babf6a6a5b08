/* Synthetic Liberty of the lane's slices and of a lane, for tests/test_supply.py.
   Units are ns and fF. The slices' slews run from 0.01 to 0.2 ns and their loads
   from 5 to 20 fF. A buffer's delay grows by 1 ps a fF of load and the
   cml2cmos delay by 1 ps a ps of input slew, so a bit's sum is 245 ps
   rising and 345 ps falling at every point (see the test). */
library (synthetic) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.2;
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.2");
    index_2 ("5, 20");
  }
  lu_table_template (lane) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.16");
    index_2 ("5, 20");
  }
  type (bus_2_0) {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
    downto : true;
  }
  cell (bislice_cmos2cml_1) {
    pin (A) {
      direction : input;
      capacitance : 18;
    }
    pin (OUTP) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        rise_transition (delay) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
        cell_fall (delay) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (delay) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
    pin (OUTN) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        rise_transition (delay) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
        cell_fall (delay) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_transition (delay) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
  }
  cell (bislice_cmlbuf_1) {
    pin (INP) {
      direction : input;
      capacitance : 10;
    }
    pin (INN) {
      direction : input;
      capacitance : 10;
    }
    pin (OUTP) {
      direction : output;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("0.015, 0.03", "0.015, 0.03");
        }
        rise_transition (delay) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
        cell_fall (delay) {
          values ("0.025, 0.04", "0.025, 0.04");
        }
        fall_transition (delay) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
    pin (OUTN) {
      direction : output;
      timing () {
        related_pin : "INN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("0.015, 0.03", "0.015, 0.03");
        }
        rise_transition (delay) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
        cell_fall (delay) {
          values ("0.025, 0.04", "0.025, 0.04");
        }
        fall_transition (delay) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
  }
  cell (bislice_cml2cmos_1) {
    pin (INP) {
      direction : input;
      capacitance : 10;
    }
    pin (INN) {
      direction : input;
      capacitance : 10;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("0.11, 0.11", "0.3, 0.3");
        }
        rise_transition (delay) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay) {
          values ("0.21, 0.21", "0.4, 0.4");
        }
        fall_transition (delay) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
  }
  cell (bislice_lane3) {
    bus (D) {
      bus_type : bus_2_0;
      direction : input;
      pin (D[0]) {
        capacitance : 18;
      }
      pin (D[1]) {
        capacitance : 18;
      }
      pin (D[2]) {
        capacitance : 18;
      }
    }
    bus (Q) {
      bus_type : bus_2_0;
      direction : output;
      pin (Q[0]) {
        timing () {
          related_pin : "D[0]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (lane) {
            values ("0.25, 0.25", "0.25, 0.25");
          }
          rise_transition (lane) {
            values ("0.03, 0.03", "0.03, 0.03");
          }
          cell_fall (lane) {
            values ("0.34, 0.34", "0.34, 0.34");
          }
          fall_transition (lane) {
            values ("0.03, 0.03", "0.03, 0.03");
          }
        }
      }
      pin (Q[1]) {
        timing () {
          related_pin : "D[1]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (lane) {
            values ("0.25, 0.25", "0.25, 0.25");
          }
          rise_transition (lane) {
            values ("0.03, 0.03", "0.03, 0.03");
          }
          cell_fall (lane) {
            values ("0.34, 0.34", "0.34, 0.34");
          }
          fall_transition (lane) {
            values ("0.03, 0.03", "0.03, 0.03");
          }
        }
      }
      pin (Q[2]) {
        timing () {
          related_pin : "D[2]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (lane) {
            values ("0.25, 0.25", "0.25, 0.25");
          }
          rise_transition (lane) {
            values ("0.03, 0.03", "0.03, 0.03");
          }
          cell_fall (lane) {
            values ("0.34, 0.34", "0.34, 0.34");
          }
          fall_transition (lane) {
            values ("0.03, 0.03", "0.03, 0.03");
          }
        }
      }
    }
  }
}
