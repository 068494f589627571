# Made-up technology LEF: met3 has no EDGECAPACITANCE
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  TIME NANOSECONDS 1 ;
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS

SITE core
  SIZE 0.5 BY 3 ;
END core

LAYER li1
  TYPE ROUTING ;
  PROPERTY LEF58_TYPE "TYPE LOCAL ; # not a comment" ;
  WIDTH 0.2 ;
  RESISTANCE RPERSQ 10 ;
END li1

LAYER mcon
  TYPE CUT ;
  RESISTANCE 8.5 ;   # ohm per cut
END mcon

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.16 ;                     # first WIDTH is the minimum
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.16
     WIDTH 3 0.3 ;
  EDGECAPACITANCE 41E-6 ;
  CAPACITANCE CPERSQDIST 26E-6 ;
  RESISTANCE RPERSQ 0.1 ;
END met1

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  RESISTANCE 4 ;
END via

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.18 ;
  EDGECAPACITANCE 38E-6 ;
  CAPACITANCE CPERSQDIST 17E-6 ;
  RESISTANCE RPERSQ 0.11 ;
END met2

LAYER via2
  TYPE CUT ;
  RESISTANCE 3 ;
END via2

LAYER met3
  TYPE ROUTING ;
  WIDTH 0.32 ;
  CAPACITANCE CPERSQDIST 12E-6 ;
  RESISTANCE RPERSQ 0.05 ;
END met3

LAYER via3
  TYPE CUT ;
  RESISTANCE 2.5 ;
END via3

LAYER met4
  TYPE ROUTING ;
  WIDTH 0.34 ;
  EDGECAPACITANCE 36E-6 ;
  CAPACITANCE CPERSQDIST 8E-6 ;
  RESISTANCE RPERSQ 0.045 ;
END met4

VIA M1M2 DEFAULT
  LAYER met1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER via ;
    RECT -0.075 -0.075 0.075 0.075 ;
  LAYER met2 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END M1M2

END LIBRARY
