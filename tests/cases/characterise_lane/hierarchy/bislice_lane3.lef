MACRO bislice_lane3
  SIZE 88.8 BY 22.68 ;
END bislice_lane3
