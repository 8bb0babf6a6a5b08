/* Case of tests/test_splice.py: the buffer characterised alone, on a grid the clean library lacks */
library (case_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.1");
    index_2 ("2, 20");
  }
  cell (case_buf_1) {
    area : 3.0;
    pin (A) {
      direction : input;
      capacitance : 1.1;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x2) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("2, 20");
          values ("0.025, 0.055", "0.030, 0.060", "0.035, 0.065");
        }
      }
    }
  }
}
