VERSION 5.8 ;
MACRO bislice_cmllatch_1
  CLASS BLOCK ;
  SIZE 12.48 BY 7.56 ;
END bislice_cmllatch_1
END LIBRARY
