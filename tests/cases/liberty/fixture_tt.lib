/* Test fixture in the form of the characterisation's Liberty; not measured. */
library (fixture_tt_1p20V_25C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;  voltage_unit : "1V" ;  current_unit : "1mA" ;
  capacitive_load_unit (1, ff) ;  leakage_power_unit : "1nW" ;  pulling_resistance_unit : "1kohm" ;
  nom_process : 1 ;  nom_voltage : 1.2 ;  nom_temperature : 25 ;
  input_threshold_pct_rise : 50 ;  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;  slew_upper_threshold_pct_fall : 80 ;
  voltage_map (VDD, 1.2) ;  voltage_map (VSS, 0) ;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
    index_2 ("2, 5, 10, 20, 40") ;
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time ;  variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;  index_2 ("2, 5, 10, 20, 40") ;
  }

  cell (bislice_cmlbuf_1) {
    area : 61.6896 ;
    cell_leakage_power : 324000 ;
    leakage_power () { when : "INP&!INN" ; value : 324000 ; }
    leakage_power () { when : "!INP&INN" ; value : 324100 ; }
    pg_pin (VDD) { pg_type : primary_power ; voltage_name : VDD ; }
    pg_pin (VSS) { pg_type : primary_ground ; voltage_name : VSS ; }
    pin (VBN) { direction : input ; capacitance : 8.1 ; }
    pin (INP) { direction : input ; capacitance : 6.2 ; rise_capacitance : 6.3 ; fall_capacitance : 6.1 ; related_power_pin : VDD ; related_ground_pin : VSS ; }
    pin (INN) { direction : input ; capacitance : 6.3 ; rise_capacitance : 6.4 ; fall_capacitance : 6.2 ; related_power_pin : VDD ; related_ground_pin : VSS ; }
    pin (OUTP) {
      direction : output ;
      function : "INP" ;
      max_capacitance : 40 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "INP" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0142200, 0.0169503, 0.0215006, 0.0306009, 0.0488012", \
              "0.0154207, 0.0181510, 0.0227013, 0.0318016, 0.0500019", \
              "0.0178214, 0.0205517, 0.0251020, 0.0342023, 0.0524026", /* slew 0.04 */ \
              "0.0226221, 0.0253524, 0.0299027, 0.0390030, 0.0572033", \
              "0.0322228, 0.0349531, 0.0395034, 0.0486037, 0.0668040") ;
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0192001, 0.0240004, 0.0320007, 0.0480010, 0.0800013", \
              "0.0212008, 0.0260011, 0.0340014, 0.0500017, 0.0820020", \
              "0.0252015, 0.0300018, 0.0380021, 0.0540024, 0.0860027", \
              "0.0332022, 0.0380025, 0.0460028, 0.0620031, 0.0940034", \
              "0.0492029, 0.0540032, 0.0620035, 0.0780038, 0.1100041") ;
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0117602, 0.0144005, 0.0188008, 0.0276011, 0.0452014", \
              "0.0128609, 0.0155012, 0.0199015, 0.0287018, 0.0463021", \
              "0.0150616, 0.0177019, 0.0221022, 0.0309025, 0.0485028", \
              "0.0194623, 0.0221026, 0.0265029, 0.0353032, 0.0529035", \
              "0.0282630, 0.0309033, 0.0353036, 0.0441039, 0.0617042") ;
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0170003, 0.0215006, 0.0290009, 0.0440012, 0.0740015", \
              "0.0190010, 0.0235013, 0.0310016, 0.0460019, 0.0760022", \
              "0.0230017, 0.0275020, 0.0350023, 0.0500026, 0.0800029", \
              "0.0310024, 0.0355027, 0.0430030, 0.0580033, 0.0880036", \
              "0.0470031, 0.0515034, 0.0590037, 0.0740040, 0.1040043") ;
        }
      }
      internal_power () {
        related_pin : "INP" ;
        rise_power (energy_5x5) {
          values ("0.0061, 0.0063, 0.0065, 0.0067, 0.0069", "0.0071, 0.0073, 0.0075, 0.0077, 0.0079", "0.0081, 0.0083, 0.0085, 0.0087, 0.0089", "0.0091, 0.0093, 0.0095, 0.0097, 0.0099", "0.0101, 0.0103, 0.0105, 0.0107, 0.0109") ;
        }
        fall_power (energy_5x5) {
          values ("0.0058, 0.0060, 0.0062, 0.0064, 0.0066", "0.0068, 0.0070, 0.0072, 0.0074, 0.0076", "0.0078, 0.0080, 0.0082, 0.0084, 0.0086", "0.0088, 0.0090, 0.0092, 0.0094, 0.0096", "0.0098, 0.0100, 0.0102, 0.0104, 0.0106") ;
        }
      }
    }
    pin (OUTN) {
      direction : output ;
      function : "INN" ;
      max_capacitance : 40 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "INN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0145205, 0.0172508, 0.0218011, 0.0309014, 0.0491017", \
              "0.0157212, 0.0184515, 0.0230018, 0.0321021, 0.0503024", \
              "0.0181219, 0.0208522, 0.0254025, 0.0345028, 0.0527031", \
              "0.0229226, 0.0256529, 0.0302032, 0.0393035, 0.0575038", \
              "0.0325233, 0.0352536, 0.0398039, 0.0489042, 0.0671045") ;
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0192006, 0.0240009, 0.0320012, 0.0480015, 0.0800018", \
              "0.0212013, 0.0260016, 0.0340019, 0.0500022, 0.0820025", \
              "0.0252020, 0.0300023, 0.0380026, 0.0540029, 0.0860032", \
              "0.0332027, 0.0380030, 0.0460033, 0.0620036, 0.0940039", \
              "0.0492034, 0.0540037, 0.0620040, 0.0780043, 0.1100046") ;
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0119607, 0.0146010, 0.0190013, 0.0278016, 0.0454019", \
              "0.0130614, 0.0157017, 0.0201020, 0.0289023, 0.0465026", \
              "0.0152621, 0.0179024, 0.0223027, 0.0311030, 0.0487033", \
              "0.0196628, 0.0223031, 0.0267034, 0.0355037, 0.0531040", \
              "0.0284635, 0.0311038, 0.0355041, 0.0443044, 0.0619047") ;
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0170008, 0.0215011, 0.0290014, 0.0440017, 0.0740020", \
              "0.0190015, 0.0235018, 0.0310021, 0.0460024, 0.0760027", \
              "0.0230022, 0.0275025, 0.0350028, 0.0500031, 0.0800034", \
              "0.0310029, 0.0355032, 0.0430035, 0.0580038, 0.0880041", \
              "0.0470036, 0.0515039, 0.0590042, 0.0740045, 0.1040048") ;
        }
      }
      internal_power () {
        related_pin : "INN" ;
        rise_power (energy_5x5) {
          values ("0.0061, 0.0063, 0.0065, 0.0067, 0.0069", "0.0071, 0.0073, 0.0075, 0.0077, 0.0079", "0.0081, 0.0083, 0.0085, 0.0087, 0.0089", "0.0091, 0.0093, 0.0095, 0.0097, 0.0099", "0.0101, 0.0103, 0.0105, 0.0107, 0.0109") ;
        }
        fall_power (energy_5x5) {
          values ("0.0058, 0.0060, 0.0062, 0.0064, 0.0066", "0.0068, 0.0070, 0.0072, 0.0074, 0.0076", "0.0078, 0.0080, 0.0082, 0.0084, 0.0086", "0.0088, 0.0090, 0.0092, 0.0094, 0.0096", "0.0098, 0.0100, 0.0102, 0.0104, 0.0106") ;
        }
      }
    }
  }

  /* The bias slice has no logic: its outputs carry no function. */
  cell (bislice_bias) {
    area : 762.048 ;
    pg_pin (VDD) { pg_type : primary_power ; voltage_name : VDD ; }
    pg_pin (VSS) { pg_type : primary_ground ; voltage_name : VSS ; }
    pin (VBN) { direction : output ; }
    pin (VBNL) { direction : output ; }
  }

  cell (fixture_inv) {
    area : 20.1 ; /* not drawn; the fixture's own */
    pg_pin (VDD) { pg_type : primary_power ; voltage_name : VDD ; }
    pg_pin (VSS) { pg_type : primary_ground ; voltage_name : VSS ; }
    pin (A) { direction : input ; capacitance : 3.1 ; rise_capacitance : 3.2 ; fall_capacitance : 3.0 ; related_power_pin : VDD ; related_ground_pin : VSS ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 40 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0183209, 0.0210512, 0.0256015, 0.0347018, 0.0529021", \
              "0.0195216, 0.0222519, 0.0268022, 0.0359025, 0.0541028", \
              "0.0219223, 0.0246526, 0.0292029, 0.0383032, 0.0565035", \
              "0.0267230, 0.0294533, 0.0340036, 0.0431039, 0.0613042", \
              "0.0363237, 0.0390540, 0.0436043, 0.0527046, 0.0709049") ;
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0192010, 0.0240013, 0.0320016, 0.0480019, 0.0800022", \
              "0.0212017, 0.0260020, 0.0340023, 0.0500026, 0.0820029", \
              "0.0252024, 0.0300027, 0.0380030, 0.0540033, 0.0860036", \
              "0.0332031, 0.0380034, 0.0460037, 0.0620040, 0.0940043", \
              "0.0492038, 0.0540041, 0.0620044, 0.0780047, 0.1100050") ;
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0159611, 0.0186014, 0.0230017, 0.0318020, 0.0494023", \
              "0.0170618, 0.0197021, 0.0241024, 0.0329027, 0.0505030", \
              "0.0192625, 0.0219028, 0.0263031, 0.0351034, 0.0527037", \
              "0.0236632, 0.0263035, 0.0307038, 0.0395041, 0.0571044", \
              "0.0324639, 0.0351042, 0.0395045, 0.0483048, 0.0659051") ;
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0170012, 0.0215015, 0.0290018, 0.0440021, 0.0740024", \
              "0.0190019, 0.0235022, 0.0310025, 0.0460028, 0.0760031", \
              "0.0230026, 0.0275029, 0.0350032, 0.0500035, 0.0800038", \
              "0.0310033, 0.0355036, 0.0430039, 0.0580042, 0.0880045", \
              "0.0470040, 0.0515043, 0.0590046, 0.0740049, 0.1040052") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_5x5) {
          values ("0.0061, 0.0063, 0.0065, 0.0067, 0.0069", "0.0071, 0.0073, 0.0075, 0.0077, 0.0079", "0.0081, 0.0083, 0.0085, 0.0087, 0.0089", "0.0091, 0.0093, 0.0095, 0.0097, 0.0099", "0.0101, 0.0103, 0.0105, 0.0107, 0.0109") ;
        }
        fall_power (energy_5x5) {
          values ("0.0058, 0.0060, 0.0062, 0.0064, 0.0066", "0.0068, 0.0070, 0.0072, 0.0074, 0.0076", "0.0078, 0.0080, 0.0082, 0.0084, 0.0086", "0.0088, 0.0090, 0.0092, 0.0094, 0.0096", "0.0098, 0.0100, 0.0102, 0.0104, 0.0106") ;
        }
      }
    }
  }
}
