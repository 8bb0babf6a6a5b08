MACRO bislice_bitrow
  SIZE 40.32 BY 7.56 ;
END bislice_bitrow
