# Header of the tunrosc LEF that make views wrote, for the Liberty tests
VERSION 5.7 ;
MACRO tunrosc
  CLASS BLOCK ;
  FOREIGN tunrosc ;
  ORIGIN 74.680 22.530 ;
  SIZE 118.480 BY 84.775 ;
END tunrosc
END LIBRARY
