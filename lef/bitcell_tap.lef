# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bitcell_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN bitcell_tap 0 0 ;
  SIZE 1.200 BY 4.480 ;
  SYMMETRY X Y ;
  SITE pecan_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.265 1.200 1.465 ;
        RECT 0.000 2.005 1.200 2.205 ;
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
        RECT 0.000 3.335 1.200 3.535 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.130 2.945 0.390 3.105 ;
      RECT 0.180 3.025 0.340 3.435 ;
      RECT 0.180 3.330 1.020 3.540 ;
      RECT 0.300 0.000 0.900 0.335 ;
      RECT 0.300 1.245 0.900 2.225 ;
      RECT 0.470 2.575 0.730 2.735 ;
      RECT 0.520 2.105 0.680 2.655 ;
      RECT 0.810 2.945 1.070 3.105 ;
      RECT 0.860 3.025 1.020 3.435 ;
  END
END bitcell_tap

END LIBRARY
