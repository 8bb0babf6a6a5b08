MACRO bislice_cmllatch_1
  SIZE 9.6 BY 7.56 ;
END bislice_cmllatch_1
