VERSION 5.7 ;
LAYER Via1
  TYPE CUT ;
  RESISTANCE 10 ;
END Via2

END LIBRARY
