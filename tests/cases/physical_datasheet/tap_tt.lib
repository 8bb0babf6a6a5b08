library (case) {
  cell (bislice_tap) {
    area : 32.6592;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
  }
  cell (bislice_fill) {
    area : seven;
  }
}
