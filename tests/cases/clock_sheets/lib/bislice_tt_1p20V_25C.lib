/* Test case for the clock datasheets, in the form of the characterisation's
   Liberty, written by make_libs.py beside the lib folder; not measured.
   Each figure differs between tt and ss, and each
   table's entry at the Verilog model's point differs from its neighbours. */
library (bislice_tt_1p20V_25C) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.16");
    index_2 ("4, 16, 40");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.16");
    index_2 ("4, 16, 40");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.08");
    index_2 ("0.01, 0.08");
  }
  cell (bislice_cmlclk_1) {
    area : 61.6896;
    cell_leakage_power : 300000;
    leakage_power () {
      when : "INP&!INN";
      value : 300000;
    }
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 11.2;
    }
    pin (INN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 11.3;
    }
    pin (OUTP) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 40;
      function : "INP";
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0111, 0.0201, 0.0291",
             "0.0151, 0.0241, 0.0331",
             "0.0191, 0.0281, 0.0371");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.00628, 0.01528, 0.02428",
             "0.01028, 0.01928, 0.02828",
             "0.01428, 0.02328, 0.03228");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0127, 0.0217, 0.0307",
             "0.0167, 0.0257, 0.0347",
             "0.0207, 0.0297, 0.0387");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.00756, 0.01656, 0.02556",
             "0.01156, 0.02056, 0.02956",
             "0.01556, 0.02456, 0.03356");
        }
      }
      internal_power () {
        related_pin : "INP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("-0.012, -0.003, 0.006",
             "-0.008, 0.001, 0.01",
             "-0.004, 0.005, 0.014");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("-0.0118, -0.0028, 0.0062",
             "-0.0078, 0.0012, 0.0102",
             "-0.0038, 0.0052, 0.0142");
        }
      }
    }
    pin (OUTN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 40;
      function : "!INP";
      timing () {
        related_pin : "INP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0137, 0.0227, 0.0317",
             "0.0177, 0.0267, 0.0357",
             "0.0217, 0.0307, 0.0397");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.00836, 0.01736, 0.02636",
             "0.01236, 0.02136, 0.03036",
             "0.01636, 0.02536, 0.03436");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0121, 0.0211, 0.0301",
             "0.0161, 0.0251, 0.0341",
             "0.0201, 0.0291, 0.0381");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.00708, 0.01608, 0.02508",
             "0.01108, 0.02008, 0.02908",
             "0.01508, 0.02408, 0.03308");
        }
      }
      internal_power () {
        related_pin : "INP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("-0.012, -0.003, 0.006",
             "-0.008, 0.001, 0.01",
             "-0.004, 0.005, 0.014");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("-0.0118, -0.0028, 0.0062",
             "-0.0078, 0.0012, 0.0102",
             "-0.0038, 0.0052, 0.0142");
        }
      }
    }
  }
  cell (bislice_cmllatch_1) {
    area : 94.3488;
    cell_leakage_power : 410000;
    leakage_power () {
      when : "!DP&DN&!CKP&CKN";
      value : 410000;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "CKP";
      data_in : "DP";
    }
    pin (VBNL) {
      direction : input;
    }
    pin (DP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.4;
      timing () {
        related_pin : "CKP";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.01, 0.08");
          values ("0.0185, 0.0275",
             "0.0225, 0.0315");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.01, 0.08");
          values ("0.0158, 0.0248",
             "0.0198, 0.0288");
        }
      }
      timing () {
        related_pin : "CKP";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.01, 0.08");
          values ("-0.0072, 0.0018",
             "-0.0032, 0.0058");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.01, 0.08");
          values ("0.0023, 0.0113",
             "0.0063, 0.0153");
        }
      }
    }
    pin (DN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.5;
    }
    pin (CKP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 6.1;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 6.2;
    }
    pin (QP) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 40;
      function : "IQ";
      timing () {
        related_pin : "DP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0172, 0.0262, 0.0352",
             "0.0212, 0.0302, 0.0392",
             "0.0252, 0.0342, 0.0432");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.01116, 0.02016, 0.02916",
             "0.01516, 0.02416, 0.03316",
             "0.01916, 0.02816, 0.03716");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0145, 0.0235, 0.0325",
             "0.0185, 0.0275, 0.0365",
             "0.0225, 0.0315, 0.0405");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.009, 0.018, 0.027",
             "0.013, 0.022, 0.031",
             "0.017, 0.026, 0.035");
        }
      }
      internal_power () {
        related_pin : "DP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.012, -0.003, 0.006",
             "-0.008, 0.001, 0.01",
             "-0.004, 0.005, 0.014");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.0118, -0.0028, 0.0062",
             "-0.0078, 0.0012, 0.0102",
             "-0.0038, 0.0052, 0.0142");
        }
      }
      timing () {
        related_pin : "CKP";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0235, 0.0325, 0.0415",
             "0.0275, 0.0365, 0.0455",
             "0.0315, 0.0405, 0.0495");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0162, 0.0252, 0.0342",
             "0.0202, 0.0292, 0.0382",
             "0.0242, 0.0332, 0.0422");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0208, 0.0298, 0.0388",
             "0.0248, 0.0338, 0.0428",
             "0.0288, 0.0378, 0.0468");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.01404, 0.02304, 0.03204",
             "0.01804, 0.02704, 0.03604",
             "0.02204, 0.03104, 0.04004");
        }
      }
      internal_power () {
        related_pin : "CKP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.012, -0.003, 0.006",
             "-0.008, 0.001, 0.01",
             "-0.004, 0.005, 0.014");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.0118, -0.0028, 0.0062",
             "-0.0078, 0.0012, 0.0102",
             "-0.0038, 0.0052, 0.0142");
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 40;
      function : "IQN";
      timing () {
        related_pin : "DP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0155, 0.0245, 0.0335",
             "0.0195, 0.0285, 0.0375",
             "0.0235, 0.0325, 0.0415");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0098, 0.0188, 0.0278",
             "0.0138, 0.0228, 0.0318",
             "0.0178, 0.0268, 0.0358");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0182, 0.0272, 0.0362",
             "0.0222, 0.0312, 0.0402",
             "0.0262, 0.0352, 0.0442");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.01196, 0.02096, 0.02996",
             "0.01596, 0.02496, 0.03396",
             "0.01996, 0.02896, 0.03796");
        }
      }
      internal_power () {
        related_pin : "DP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.012, -0.003, 0.006",
             "-0.008, 0.001, 0.01",
             "-0.004, 0.005, 0.014");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.0118, -0.0028, 0.0062",
             "-0.0078, 0.0012, 0.0102",
             "-0.0038, 0.0052, 0.0142");
        }
      }
      timing () {
        related_pin : "CKP";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0218, 0.0308, 0.0398",
             "0.0258, 0.0348, 0.0438",
             "0.0298, 0.0388, 0.0478");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.01484, 0.02384, 0.03284",
             "0.01884, 0.02784, 0.03684",
             "0.02284, 0.03184, 0.04084");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0245, 0.0335, 0.0425",
             "0.0285, 0.0375, 0.0465",
             "0.0325, 0.0415, 0.0505");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.017, 0.026, 0.035",
             "0.021, 0.03, 0.039",
             "0.025, 0.034, 0.043");
        }
      }
      internal_power () {
        related_pin : "CKP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.012, -0.003, 0.006",
             "-0.008, 0.001, 0.01",
             "-0.004, 0.005, 0.014");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.0118, -0.0028, 0.0062",
             "-0.0078, 0.0012, 0.0102",
             "-0.0038, 0.0052, 0.0142");
        }
      }
    }
  }
  cell (bislice_cmldiv2_1) {
    area : 185.069;
    cell_leakage_power : 820000;
    leakage_power () {
      when : "!CKP&CKN";
      value : 820000;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CKP";
      next_state : "IQN";
    }
    pin (VBNL) {
      direction : input;
    }
    pin (CKP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 6.3;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 6.4;
    }
    pin (QP) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 40;
      function : "IQ";
      timing () {
        related_pin : "CKP";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0283, 0.0373, 0.0463",
             "0.0323, 0.0413, 0.0503",
             "0.0363, 0.0453, 0.0543");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.02004, 0.02904, 0.03804",
             "0.02404, 0.03304, 0.04204",
             "0.02804, 0.03704, 0.04604");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0266, 0.0356, 0.0446",
             "0.0306, 0.0396, 0.0486",
             "0.0346, 0.0436, 0.0526");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.01868, 0.02768, 0.03668",
             "0.02268, 0.03168, 0.04068",
             "0.02668, 0.03568, 0.04468");
        }
      }
      internal_power () {
        related_pin : "CKP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.012, -0.003, 0.006",
             "-0.008, 0.001, 0.01",
             "-0.004, 0.005, 0.014");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.0118, -0.0028, 0.0062",
             "-0.0078, 0.0012, 0.0102",
             "-0.0038, 0.0052, 0.0142");
        }
      }
    }
    pin (QN) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 40;
      function : "IQN";
      timing () {
        related_pin : "CKP";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0276, 0.0366, 0.0456",
             "0.0316, 0.0406, 0.0496",
             "0.0356, 0.0446, 0.0536");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.01948, 0.02848, 0.03748",
             "0.02348, 0.03248, 0.04148",
             "0.02748, 0.03648, 0.04548");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0293, 0.0383, 0.0473",
             "0.0333, 0.0423, 0.0513",
             "0.0373, 0.0463, 0.0553");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.02084, 0.02984, 0.03884",
             "0.02484, 0.03384, 0.04284",
             "0.02884, 0.03784, 0.04684");
        }
      }
      internal_power () {
        related_pin : "CKP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.012, -0.003, 0.006",
             "-0.008, 0.001, 0.01",
             "-0.004, 0.005, 0.014");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("-0.0118, -0.0028, 0.0062",
             "-0.0078, 0.0012, 0.0102",
             "-0.0038, 0.0052, 0.0142");
        }
      }
    }
  }
}
