VERSION 5.8 ;
MACRO bislice_cmlclk_1
  CLASS BLOCK ;
  SIZE 8.16 BY 7.56 ;
END bislice_cmlclk_1
END LIBRARY
