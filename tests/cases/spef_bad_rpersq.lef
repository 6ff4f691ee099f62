VERSION 5.7 ;
LAYER Metal3
  TYPE ROUTING ;
  WIDTH 0.40 ;
  RESISTANCE RPERSQ 0,06 ;
  CAPACITANCE CPERSQDIST 1.0E-05 ;
  EDGECAPACITANCE 5.0E-05 ;
END Metal3

END LIBRARY
