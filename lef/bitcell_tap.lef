# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bitcell_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN bitcell_tap 0 0 ;
  SIZE 1.200 BY 3.045 ;
  SYMMETRY X Y ;
  SITE pecan_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.885 1.200 3.045 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.200 0.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.000 0.340 1.015 ;
      RECT 0.180 0.000 1.020 0.335 ;
      RECT 0.300 2.435 0.900 3.045 ;
      RECT 0.520 1.195 0.680 3.045 ;
      RECT 0.860 0.000 1.020 1.015 ;
  END
END bitcell_tap

END LIBRARY
