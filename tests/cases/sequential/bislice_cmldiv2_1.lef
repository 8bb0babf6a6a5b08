MACRO bislice_cmldiv2_1
  SIZE 9.6 BY 7.56 ;
END bislice_cmldiv2_1
