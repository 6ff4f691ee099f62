VERSION 5.8 ;
MACRO lef_small_a
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;

END LIBRARY
