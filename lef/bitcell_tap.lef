# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bitcell_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN bitcell_tap 0 0 ;
  SIZE 1.200 BY 4.515 ;
  SYMMETRY X Y ;
  SITE pecan_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.280 1.200 1.480 ;
        RECT 0.000 2.040 1.200 2.240 ;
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
        RECT 0.000 3.370 1.200 3.570 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.130 2.980 0.390 3.140 ;
      RECT 0.180 3.060 0.340 3.470 ;
      RECT 0.180 3.365 1.020 3.575 ;
      RECT 0.300 0.000 0.900 0.335 ;
      RECT 0.300 1.260 0.900 2.260 ;
      RECT 0.470 2.610 0.730 2.770 ;
      RECT 0.520 2.140 0.680 2.690 ;
      RECT 0.810 2.980 1.070 3.140 ;
      RECT 0.860 3.060 1.020 3.470 ;
  END
END bitcell_tap

END LIBRARY
