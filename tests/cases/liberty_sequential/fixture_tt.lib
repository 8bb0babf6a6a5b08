/* Test fixture in the form of the characterisation's Liberty for the latch and
   the divider; not measured. Rise and fall differ on every arc and check, and
   each table's entry at 0.04 ns and 16 fF (or 0.04 ns on both slews) differs
   from its neighbours. */
library (fixture_sequential_tt) {
  delay_model : table_lookup;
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
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.04, 0.16");
    index_2 ("0.01, 0.04, 0.16");
  }
  cell (bislice_cmllatch_1) {
    area : 52.6176;
    cell_leakage_power : 412750;
    leakage_power () {
      when : "!DP&DN&!CKP&CKN";
      value : 412000;
    }
    leakage_power () {
      when : "DP&!DN&CKP&!CKN";
      value : 413500;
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
      rise_capacitance : 5.5;
      fall_capacitance : 5.3;
      timing () {
        related_pin : "CKP";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("0.01, 0.04, 0.16");
          values ("0.0185432, 0.0170432, 0.0110432", \
              "0.0230432, 0.0215432, 0.0155432", \
              "0.0410432, 0.0395432, 0.0335432");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("0.01, 0.04, 0.16");
          values ("0.0158219, 0.0143219, 0.0083219", \
              "0.0203219, 0.0188219, 0.0128219", \
              "0.0383219, 0.0368219, 0.0308219");
        }
      }
      timing () {
        related_pin : "CKP";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("0.01, 0.04, 0.16");
          values ("-0.0072316, -0.0087316, -0.0147316", \
              "-0.0027316, -0.0042316, -0.0102316", \
              "0.0152684, 0.0137684, 0.0077684");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("0.01, 0.04, 0.16");
          values ("0.0001578, -0.0013422, -0.0073422", \
              "0.0046578, 0.0031578, -0.0028422", \
              "0.0226578, 0.0211578, 0.0151578");
        }
      }
    }
    pin (DN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.5;
      rise_capacitance : 5.6;
      fall_capacitance : 5.4;
    }
    pin (CKP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 6.1;
      rise_capacitance : 6.2;
      fall_capacitance : 6.0;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 6.2;
      rise_capacitance : 6.3;
      fall_capacitance : 6.1;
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
          index_2 ("4, 16, 40");
          values ("0.0146137, 0.0242137, 0.0434137", \
              "0.0206137, 0.0302137, 0.0494137", \
              "0.0446137, 0.0542137, 0.0734137");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0126000, 0.0222000, 0.0414000", \
              "0.0186000, 0.0282000, 0.0474000", \
              "0.0426000, 0.0522000, 0.0714000");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0118505, 0.0214505, 0.0406505", \
              "0.0178505, 0.0274505, 0.0466505", \
              "0.0418505, 0.0514505, 0.0706505");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0098000, 0.0194000, 0.0386000", \
              "0.0158000, 0.0254000, 0.0446000", \
              "0.0398000, 0.0494000, 0.0686000");
        }
      }
      internal_power () {
        related_pin : "DP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0092000, 0.0068000, 0.0020000", \
              "0.0095000, 0.0071000, 0.0023000", \
              "0.0107000, 0.0083000, 0.0035000");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0082000, 0.0058000, 0.0010000", \
              "0.0085000, 0.0061000, 0.0013000", \
              "0.0097000, 0.0073000, 0.0025000");
        }
      }
      timing () {
        related_pin : "CKP";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0209218, 0.0305218, 0.0497218", \
              "0.0269218, 0.0365218, 0.0557218", \
              "0.0509218, 0.0605218, 0.0797218");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0126000, 0.0222000, 0.0414000", \
              "0.0186000, 0.0282000, 0.0474000", \
              "0.0426000, 0.0522000, 0.0714000");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0182406, 0.0278406, 0.0470406", \
              "0.0242406, 0.0338406, 0.0530406", \
              "0.0482406, 0.0578406, 0.0770406");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0098000, 0.0194000, 0.0386000", \
              "0.0158000, 0.0254000, 0.0446000", \
              "0.0398000, 0.0494000, 0.0686000");
        }
      }
      internal_power () {
        related_pin : "CKP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0114000, 0.0090000, 0.0042000", \
              "0.0117000, 0.0093000, 0.0045000", \
              "0.0129000, 0.0105000, 0.0057000");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0104000, 0.0080000, 0.0032000", \
              "0.0107000, 0.0083000, 0.0035000", \
              "0.0119000, 0.0095000, 0.0047000");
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
          index_2 ("4, 16, 40");
          values ("0.0155352, 0.0251352, 0.0443352", \
              "0.0215352, 0.0311352, 0.0503352", \
              "0.0455352, 0.0551352, 0.0743352");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0126000, 0.0222000, 0.0414000", \
              "0.0186000, 0.0282000, 0.0474000", \
              "0.0426000, 0.0522000, 0.0714000");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0130117, 0.0226117, 0.0418117", \
              "0.0190117, 0.0286117, 0.0478117", \
              "0.0430117, 0.0526117, 0.0718117");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0098000, 0.0194000, 0.0386000", \
              "0.0158000, 0.0254000, 0.0446000", \
              "0.0398000, 0.0494000, 0.0686000");
        }
      }
      internal_power () {
        related_pin : "DP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0093000, 0.0069000, 0.0021000", \
              "0.0096000, 0.0072000, 0.0024000", \
              "0.0108000, 0.0084000, 0.0036000");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0083000, 0.0059000, 0.0011000", \
              "0.0086000, 0.0062000, 0.0014000", \
              "0.0098000, 0.0074000, 0.0026000");
        }
      }
      timing () {
        related_pin : "CKP";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0216840, 0.0312840, 0.0504840", \
              "0.0276840, 0.0372840, 0.0564840", \
              "0.0516840, 0.0612840, 0.0804840");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0126000, 0.0222000, 0.0414000", \
              "0.0186000, 0.0282000, 0.0474000", \
              "0.0426000, 0.0522000, 0.0714000");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0191263, 0.0287263, 0.0479263", \
              "0.0251263, 0.0347263, 0.0539263", \
              "0.0491263, 0.0587263, 0.0779263");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0098000, 0.0194000, 0.0386000", \
              "0.0158000, 0.0254000, 0.0446000", \
              "0.0398000, 0.0494000, 0.0686000");
        }
      }
      internal_power () {
        related_pin : "CKP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0115000, 0.0091000, 0.0043000", \
              "0.0118000, 0.0094000, 0.0046000", \
              "0.0130000, 0.0106000, 0.0058000");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0105000, 0.0081000, 0.0033000", \
              "0.0108000, 0.0084000, 0.0036000", \
              "0.0120000, 0.0096000, 0.0048000");
        }
      }
    }
  }
  cell (bislice_cmldiv2_1) {
    area : 98.4096;
    cell_leakage_power : 826700;
    leakage_power () {
      when : "!CKP&CKN";
      value : 826000;
    }
    leakage_power () {
      when : "CKP&!CKN";
      value : 827400;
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
      rise_capacitance : 6.4;
      fall_capacitance : 6.2;
      clock : true;
    }
    pin (CKN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 6.4;
      rise_capacitance : 6.5;
      fall_capacitance : 6.3;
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
          index_2 ("4, 16, 40");
          values ("0.0256674, 0.0352674, 0.0544674", \
              "0.0316674, 0.0412674, 0.0604674", \
              "0.0556674, 0.0652674, 0.0844674");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0126000, 0.0222000, 0.0414000", \
              "0.0186000, 0.0282000, 0.0474000", \
              "0.0426000, 0.0522000, 0.0714000");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0235025, 0.0331025, 0.0523025", \
              "0.0295025, 0.0391025, 0.0583025", \
              "0.0535025, 0.0631025, 0.0823025");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0098000, 0.0194000, 0.0386000", \
              "0.0158000, 0.0254000, 0.0446000", \
              "0.0398000, 0.0494000, 0.0686000");
        }
      }
      internal_power () {
        related_pin : "CKP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0142000, 0.0118000, 0.0070000", \
              "0.0145000, 0.0121000, 0.0073000", \
              "0.0157000, 0.0133000, 0.0085000");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0132000, 0.0108000, 0.0060000", \
              "0.0135000, 0.0111000, 0.0063000", \
              "0.0147000, 0.0123000, 0.0075000");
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
          index_2 ("4, 16, 40");
          values ("0.0267391, 0.0363391, 0.0555391", \
              "0.0327391, 0.0423391, 0.0615391", \
              "0.0567391, 0.0663391, 0.0855391");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0126000, 0.0222000, 0.0414000", \
              "0.0186000, 0.0282000, 0.0474000", \
              "0.0426000, 0.0522000, 0.0714000");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0242752, 0.0338752, 0.0530752", \
              "0.0302752, 0.0398752, 0.0590752", \
              "0.0542752, 0.0638752, 0.0830752");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0098000, 0.0194000, 0.0386000", \
              "0.0158000, 0.0254000, 0.0446000", \
              "0.0398000, 0.0494000, 0.0686000");
        }
      }
      internal_power () {
        related_pin : "CKP";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0143000, 0.0119000, 0.0071000", \
              "0.0146000, 0.0122000, 0.0074000", \
              "0.0158000, 0.0134000, 0.0086000");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.04, 0.16");
          index_2 ("4, 16, 40");
          values ("0.0133000, 0.0109000, 0.0061000", \
              "0.0136000, 0.0112000, 0.0064000", \
              "0.0148000, 0.0124000, 0.0076000");
        }
      }
    }
  }
}
