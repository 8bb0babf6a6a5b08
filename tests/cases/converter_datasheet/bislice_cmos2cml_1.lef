MACRO bislice_cmos2cml_1
  CLASS BLOCK ;
  SIZE 9.6 BY 7.56 ;
END bislice_cmos2cml_1
