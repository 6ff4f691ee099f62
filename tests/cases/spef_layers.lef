VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER Metal2 REAL ;
END PROPERTYDEFINITIONS

LAYER Poly
  TYPE MASTERSLICE ;
END Poly

LAYER Via1
  TYPE CUT ;
  #RESISTANCE 99 ;
  RESISTANCE 10 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.50 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.21 0.21
  WIDTH 0.39 0.21 0.24 ;
  RESISTANCE RPERSQ 0.08 ;
  CAPACITANCE CPERSQDIST 2.0E-05 ;
  EDGECAPACITANCE 4.0E-05 ;
END Metal2

LAYER Via2
  TYPE CUT ;
  WIDTH 0.19 ;
  RESISTANCE 8 ;
END Via2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.40 ;
  RESISTANCE RPERSQ 0.06 ; # ohm a square
  CAPACITANCE CPERSQDIST 1.0E-05 ;
  EDGECAPACITANCE 5.0E-05 ;
END Metal3

VIA Via2_small DEFAULT
  RESISTANCE 1 ;
  LAYER Metal2 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END Via2_small

END LIBRARY
