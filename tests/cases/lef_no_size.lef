VERSION 5.8 ;
MACRO lef_small_a
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
END lef_small_a

MACRO lef_small_b
  CLASS CORE ;
  ORIGIN 0 0 ;
END lef_small_b

END LIBRARY
