MACRO bislice_cmos2cml_1
  SIZE 8.64 BY 7.56 ;
END bislice_cmos2cml_1
