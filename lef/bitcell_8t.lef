# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bitcell_8t
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bitcell_8t 0 0 ;
  SIZE 2.550 BY 3.045 ;
  SYMMETRY X Y ;
  SITE pecan_site ;
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.790 0.000 0.990 3.045 ;
    END
  END RBL
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.345 2.550 0.545 ;
    END
  END RWL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.885 2.550 3.045 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 2.550 0.160 ;
    END
  END VSS
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.155 0.000 0.355 3.045 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.195 0.000 2.395 3.045 ;
    END
  END WBLB
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.015 2.550 2.215 ;
    END
  END WWL
  OBS
    LAYER Metal1 ;
      RECT 0.090 2.005 0.505 2.230 ;
      RECT 0.105 1.510 0.405 1.820 ;
      RECT 0.300 0.735 0.610 1.035 ;
      RECT 0.410 0.340 0.840 0.550 ;
      RECT 0.635 2.505 0.895 2.665 ;
      RECT 0.685 1.215 0.845 2.665 ;
      RECT 0.685 1.215 1.745 1.375 ;
      RECT 1.025 1.905 1.185 2.165 ;
      RECT 1.025 1.955 1.865 2.115 ;
      RECT 1.145 0.735 1.405 0.895 ;
      RECT 1.145 2.505 1.405 2.665 ;
      RECT 1.195 0.000 1.355 0.895 ;
      RECT 1.195 2.505 1.355 3.045 ;
      RECT 1.655 1.585 1.915 1.745 ;
      RECT 1.655 2.505 1.915 2.665 ;
      RECT 1.705 1.585 1.865 2.665 ;
      RECT 2.045 2.005 2.460 2.230 ;
      RECT 2.145 1.510 2.445 1.820 ;
    LAYER Metal2 ;
      RECT 0.105 1.565 0.830 1.765 ;
      RECT 0.310 0.755 1.035 0.955 ;
      RECT 1.720 1.565 2.445 1.765 ;
  END
END bitcell_8t

END LIBRARY
