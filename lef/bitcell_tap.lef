# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bitcell_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN bitcell_tap 0 0 ;
  SIZE 1.200 BY 4.575 ;
  SYMMETRY X Y ;
  SITE pecan_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.310 1.200 1.510 ;
        RECT 0.000 2.070 1.200 2.270 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.200 0.160 ;
      LAYER Metal2 ;
        RECT 0.000 3.400 1.200 3.600 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.130 3.010 0.390 3.170 ;
      RECT 0.180 3.090 0.340 3.500 ;
      RECT 0.180 3.395 1.020 3.605 ;
      RECT 0.300 0.000 0.900 0.335 ;
      RECT 0.300 1.290 0.900 2.290 ;
      RECT 0.470 2.640 0.730 2.800 ;
      RECT 0.520 2.170 0.680 2.720 ;
      RECT 0.810 3.010 1.070 3.170 ;
      RECT 0.860 3.090 1.020 3.500 ;
  END
END bitcell_tap

END LIBRARY
