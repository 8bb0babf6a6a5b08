/* Test fixture in the form of the characterisation's Liberty; not measured. */
library (fixture_ss_1p08V_125C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;  voltage_unit : "1V" ;  current_unit : "1mA" ;
  capacitive_load_unit (1, ff) ;  leakage_power_unit : "1nW" ;  pulling_resistance_unit : "1kohm" ;
  nom_process : 1 ;  nom_voltage : 1.08 ;  nom_temperature : 125 ;
  input_threshold_pct_rise : 50 ;  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;  slew_upper_threshold_pct_fall : 80 ;
  voltage_map (VDD, 1.08) ;  voltage_map (VSS, 0) ;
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
          values ("0.0177750, 0.0211878, 0.0268756, 0.0382509, 0.0610012", \
              "0.0192757, 0.0226885, 0.0283763, 0.0397516, 0.0625019", \
              "0.0222764, 0.0256892, 0.0313770, 0.0427523, 0.0655026", \
              "0.0282771, 0.0316899, 0.0373777, 0.0487530, 0.0715033", \
              "0.0402778, 0.0436906, 0.0493784, 0.0607537, 0.0835040") ;
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0240001, 0.0300004, 0.0400007, 0.0600010, 0.1000013", \
              "0.0265008, 0.0325011, 0.0425014, 0.0625017, 0.1025020", \
              "0.0315015, 0.0375018, 0.0475021, 0.0675024, 0.1075027", \
              "0.0415022, 0.0475025, 0.0575028, 0.0775031, 0.1175034", \
              "0.0615029, 0.0675032, 0.0775035, 0.0975038, 0.1375041") ;
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0147002, 0.0180005, 0.0235008, 0.0345011, 0.0565014", \
              "0.0160759, 0.0193762, 0.0248765, 0.0358768, 0.0578771", \
              "0.0188266, 0.0221269, 0.0276272, 0.0386275, 0.0606278", \
              "0.0243273, 0.0276276, 0.0331279, 0.0441282, 0.0661285", \
              "0.0353280, 0.0386283, 0.0441286, 0.0551289, 0.0771292") ;
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0212503, 0.0268756, 0.0362509, 0.0550012, 0.0925015", \
              "0.0237510, 0.0293763, 0.0387516, 0.0575019, 0.0950022", \
              "0.0287517, 0.0343770, 0.0437523, 0.0625026, 0.1000029", \
              "0.0387524, 0.0443777, 0.0537530, 0.0725033, 0.1100036", \
              "0.0587531, 0.0643784, 0.0737537, 0.0925040, 0.1300043") ;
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
          values ("0.0181505, 0.0215633, 0.0272511, 0.0386264, 0.0613767", \
              "0.0196512, 0.0230640, 0.0287518, 0.0401271, 0.0628774", \
              "0.0226519, 0.0260647, 0.0317525, 0.0431278, 0.0658781", \
              "0.0286526, 0.0320654, 0.0377532, 0.0491285, 0.0718788", \
              "0.0406533, 0.0440661, 0.0497539, 0.0611292, 0.0838795") ;
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0240006, 0.0300009, 0.0400012, 0.0600015, 0.1000018", \
              "0.0265013, 0.0325016, 0.0425019, 0.0625022, 0.1025025", \
              "0.0315020, 0.0375023, 0.0475026, 0.0675029, 0.1075032", \
              "0.0415027, 0.0475030, 0.0575033, 0.0775036, 0.1175039", \
              "0.0615034, 0.0675037, 0.0775040, 0.0975043, 0.1375046") ;
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0149507, 0.0182510, 0.0237513, 0.0347516, 0.0567519", \
              "0.0163264, 0.0196267, 0.0251270, 0.0361273, 0.0581276", \
              "0.0190771, 0.0223774, 0.0278777, 0.0388780, 0.0608783", \
              "0.0245778, 0.0278781, 0.0333784, 0.0443787, 0.0663790", \
              "0.0355785, 0.0388788, 0.0443791, 0.0553794, 0.0773797") ;
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0212508, 0.0268761, 0.0362514, 0.0550017, 0.0925020", \
              "0.0237515, 0.0293768, 0.0387521, 0.0575024, 0.0950027", \
              "0.0287522, 0.0343775, 0.0437528, 0.0625031, 0.1000034", \
              "0.0387529, 0.0443782, 0.0537535, 0.0725038, 0.1100041", \
              "0.0587536, 0.0643789, 0.0737542, 0.0925045, 0.1300048") ;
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
          values ("0.0229009, 0.0263137, 0.0320015, 0.0433768, 0.0661271", \
              "0.0244016, 0.0278144, 0.0335022, 0.0448775, 0.0676278", \
              "0.0274023, 0.0308151, 0.0365029, 0.0478782, 0.0706285", \
              "0.0334030, 0.0368158, 0.0425036, 0.0538789, 0.0766292", \
              "0.0454037, 0.0488165, 0.0545043, 0.0658796, 0.0886299") ;
        }
        rise_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0240010, 0.0300013, 0.0400016, 0.0600019, 0.1000022", \
              "0.0265017, 0.0325020, 0.0425023, 0.0625026, 0.1025029", \
              "0.0315024, 0.0375027, 0.0475030, 0.0675033, 0.1075036", \
              "0.0415031, 0.0475034, 0.0575037, 0.0775040, 0.1175043", \
              "0.0615038, 0.0675041, 0.0775044, 0.0975047, 0.1375050") ;
        }
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0199511, 0.0232514, 0.0287517, 0.0397520, 0.0617523", \
              "0.0213268, 0.0246271, 0.0301274, 0.0411277, 0.0631280", \
              "0.0240775, 0.0273778, 0.0328781, 0.0438784, 0.0658787", \
              "0.0295782, 0.0328785, 0.0383788, 0.0493791, 0.0713794", \
              "0.0405789, 0.0438792, 0.0493795, 0.0603798, 0.0823801") ;
        }
        fall_transition (delay_5x5) {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16") ;
          index_2 ("2, 5, 10, 20, 40") ;
          values ("0.0212512, 0.0268765, 0.0362518, 0.0550021, 0.0925024", \
              "0.0237519, 0.0293772, 0.0387525, 0.0575028, 0.0950031", \
              "0.0287526, 0.0343779, 0.0437532, 0.0625035, 0.1000038", \
              "0.0387533, 0.0443786, 0.0537539, 0.0725042, 0.1100045", \
              "0.0587540, 0.0643793, 0.0737546, 0.0925049, 0.1300052") ;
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
