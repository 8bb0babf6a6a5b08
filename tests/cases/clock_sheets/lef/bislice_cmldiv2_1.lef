VERSION 5.8 ;
MACRO bislice_cmldiv2_1
  CLASS BLOCK ;
  SIZE 24.48 BY 7.56 ;
END bislice_cmldiv2_1
END LIBRARY
