/* Case of tests/test_splice.py: a clean library of three cells */
library (case_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("2, 20");
  }
  cell (case_inv_1) {
    area : 2.0;
    pin (A) {
      direction : input;
      capacitance : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("2, 20");
          values ("0.019, 0.039", "0.029, 0.049");
        }
      }
    }
  }
  cell (case_buf_1) {
    area : 3.0;
    pin (A) {
      direction : input;
      capacitance : 1.0;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("2, 20");
          values ("0.029, 0.059", "0.039, 0.069");
        }
      }
    }
  }
  cell (case_tap) {
    area : 1.0;
  }
}
