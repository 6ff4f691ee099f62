VERSION 5.7 ;
LAYER Metal2
  TYPE ROUTING ;
  WIDTH 0 ;
  RESISTANCE RPERSQ 0.08 ;
  CAPACITANCE CPERSQDIST 2.0E-05 ;
  EDGECAPACITANCE 4.0E-05 ;
END Metal2

END LIBRARY
