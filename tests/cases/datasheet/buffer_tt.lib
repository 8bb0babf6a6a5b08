/* Test case in the form of the characterisation's Liberty; not measured. The
   entry at 0.03 ns and 10 fF is the one the datasheet reads, and its
   neighbours differ from it so that a wrong pick shows. */
library (case_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.08");
    index_2 ("5, 15, 40");
  }
  cell (bislice_cmlbuf_1) {
    area : 61.6896;
    cell_leakage_power : 324000;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (VBN) {
      direction : input;
    }
    pin (INP) {
      direction : input;
      capacitance : 11.3;
    }
    pin (INN) {
      direction : input;
      capacitance : 11.7;
    }
    pin (OUTP) {
      direction : output;
      function : "INP";
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.011, 0.012, 0.013", "0.014, 0.0190, 0.022", "0.031, 0.032, 0.033");
        }
        cell_fall (delay_3x3) {
          values ("0.011, 0.012, 0.013", "0.014, 0.0205, 0.022", "0.031, 0.032, 0.033");
        }
      }
    }
    pin (OUTN) {
      direction : output;
      function : "INN";
      timing () {
        related_pin : "INN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.011, 0.012, 0.013", "0.014, 0.0185, 0.022", "0.031, 0.032, 0.033");
        }
        cell_fall (delay_3x3) {
          values ("0.011, 0.012, 0.013", "0.014, 0.0210, 0.022", "0.031, 0.032, 0.033");
        }
      }
    }
  }
}
