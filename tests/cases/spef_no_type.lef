VERSION 5.7 ;
LAYER Via1
  RESISTANCE 10 ;
END Via1

END LIBRARY
