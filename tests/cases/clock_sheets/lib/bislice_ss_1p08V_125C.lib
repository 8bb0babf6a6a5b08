/* Test case for the clock datasheets, in the form of the characterisation's
   Liberty, written by make_libs.py beside the lib folder; not measured.
   Each figure differs between tt and ss, and each
   table's entry at the Verilog model's point differs from its neighbours. */
library (bislice_ss_1p08V_125C) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (ss) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : ss;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VDD, 1.08);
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
    cell_leakage_power : 250000;
    leakage_power () {
      when : "INP&!INN";
      value : 250000;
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
      capacitance : 10.6;
    }
    pin (INN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 10.7;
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
          values ("0.0163, 0.0253, 0.0343",
             "0.0203, 0.0293, 0.0383",
             "0.0243, 0.0333, 0.0423");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.01044, 0.01944, 0.02844",
             "0.01444, 0.02344, 0.03244",
             "0.01844, 0.02744, 0.03644");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0182, 0.0272, 0.0362",
             "0.0222, 0.0312, 0.0402",
             "0.0262, 0.0352, 0.0442");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.01196, 0.02096, 0.02996",
             "0.01596, 0.02496, 0.03396",
             "0.01996, 0.02896, 0.03796");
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
          values ("0.0192, 0.0282, 0.0372",
             "0.0232, 0.0322, 0.0412",
             "0.0272, 0.0362, 0.0452");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.01276, 0.02176, 0.03076",
             "0.01676, 0.02576, 0.03476",
             "0.02076, 0.02976, 0.03876");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0173, 0.0263, 0.0353",
             "0.0213, 0.0303, 0.0393",
             "0.0253, 0.0343, 0.0433");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.01124, 0.02024, 0.02924",
             "0.01524, 0.02424, 0.03324",
             "0.01924, 0.02824, 0.03724");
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
    cell_leakage_power : 350000;
    leakage_power () {
      when : "!DP&DN&!CKP&CKN";
      value : 350000;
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
      capacitance : 5.1;
      timing () {
        related_pin : "CKP";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.01, 0.08");
          values ("0.0246, 0.0336",
             "0.0286, 0.0376");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.01, 0.08");
          values ("0.0213, 0.0303",
             "0.0253, 0.0343");
        }
      }
      timing () {
        related_pin : "CKP";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.01, 0.08");
          values ("-0.0094, -0.0004",
             "-0.0054, 0.0036");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.01, 0.08");
          index_2 ("0.01, 0.08");
          values ("0.0036, 0.0126",
             "0.0076, 0.0166");
        }
      }
    }
    pin (DN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.2;
    }
    pin (CKP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.8;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.9;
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
          values ("0.0254, 0.0344, 0.0434",
             "0.0294, 0.0384, 0.0474",
             "0.0334, 0.0424, 0.0514");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.01772, 0.02672, 0.03572",
             "0.02172, 0.03072, 0.03972",
             "0.02572, 0.03472, 0.04372");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0221, 0.0311, 0.0401",
             "0.0261, 0.0351, 0.0441",
             "0.0301, 0.0391, 0.0481");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.01508, 0.02408, 0.03308",
             "0.01908, 0.02808, 0.03708",
             "0.02308, 0.03208, 0.04108");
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
          values ("0.0332, 0.0422, 0.0512",
             "0.0372, 0.0462, 0.0552",
             "0.0412, 0.0502, 0.0592");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.02396, 0.03296, 0.04196",
             "0.02796, 0.03696, 0.04596",
             "0.03196, 0.04096, 0.04996");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0299, 0.0389, 0.0479",
             "0.0339, 0.0429, 0.0519",
             "0.0379, 0.0469, 0.0559");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.02132, 0.03032, 0.03932",
             "0.02532, 0.03432, 0.04332",
             "0.02932, 0.03832, 0.04732");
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
          values ("0.0231, 0.0321, 0.0411",
             "0.0271, 0.0361, 0.0451",
             "0.0311, 0.0401, 0.0491");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.01588, 0.02488, 0.03388",
             "0.01988, 0.02888, 0.03788",
             "0.02388, 0.03288, 0.04188");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0264, 0.0354, 0.0444",
             "0.0304, 0.0394, 0.0484",
             "0.0344, 0.0434, 0.0524");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.01852, 0.02752, 0.03652",
             "0.02252, 0.03152, 0.04052",
             "0.02652, 0.03552, 0.04452");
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
          values ("0.0309, 0.0399, 0.0489",
             "0.0349, 0.0439, 0.0529",
             "0.0389, 0.0479, 0.0569");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.02212, 0.03112, 0.04012",
             "0.02612, 0.03512, 0.04412",
             "0.03012, 0.03912, 0.04812");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0342, 0.0432, 0.0522",
             "0.0382, 0.0472, 0.0562",
             "0.0422, 0.0512, 0.0602");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.02476, 0.03376, 0.04276",
             "0.02876, 0.03776, 0.04676",
             "0.03276, 0.04176, 0.05076");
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
    cell_leakage_power : 700000;
    leakage_power () {
      when : "!CKP&CKN";
      value : 700000;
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
      capacitance : 6;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 6.1;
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
          values ("0.0397, 0.0487, 0.0577",
             "0.0437, 0.0527, 0.0617",
             "0.0477, 0.0567, 0.0657");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.02916, 0.03816, 0.04716",
             "0.03316, 0.04216, 0.05116",
             "0.03716, 0.04616, 0.05516");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0374, 0.0464, 0.0554",
             "0.0414, 0.0504, 0.0594",
             "0.0454, 0.0544, 0.0634");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.02732, 0.03632, 0.04532",
             "0.03132, 0.04032, 0.04932",
             "0.03532, 0.04432, 0.05332");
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
          values ("0.0384, 0.0474, 0.0564",
             "0.0424, 0.0514, 0.0604",
             "0.0464, 0.0554, 0.0644");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.02812, 0.03712, 0.04612",
             "0.03212, 0.04112, 0.05012",
             "0.03612, 0.04512, 0.05412");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.0407, 0.0497, 0.0587",
             "0.0447, 0.0537, 0.0627",
             "0.0487, 0.0577, 0.0667");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("2, 10, 40");
          values ("0.02996, 0.03896, 0.04796",
             "0.03396, 0.04296, 0.05196",
             "0.03796, 0.04696, 0.05596");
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
