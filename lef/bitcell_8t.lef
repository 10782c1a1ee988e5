# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bitcell_8t
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bitcell_8t 0 0 ;
  SIZE 1.530 BY 4.480 ;
  SYMMETRY X Y ;
  SITE pecan_site ;
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.765 1.530 3.965 ;
    END
  END RBL
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.075 0.000 1.275 4.480 ;
    END
  END RWL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.265 1.530 1.465 ;
        RECT 0.000 2.005 1.530 2.205 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.530 0.160 ;
      LAYER Metal2 ;
        RECT 0.000 3.335 1.530 3.535 ;
    END
  END VSS
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.925 1.530 3.125 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.345 1.530 0.545 ;
    END
  END WBLB
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.665 0.000 0.865 4.480 ;
    END
  END WWL
  OBS
    LAYER Metal1 ;
      RECT 0.090 2.920 0.400 3.215 ;
      RECT 0.090 3.675 0.400 3.970 ;
      RECT 0.095 1.230 0.475 1.470 ;
      RECT 0.125 0.365 0.385 0.525 ;
      RECT 0.135 2.390 0.505 2.640 ;
      RECT 0.175 0.000 0.335 0.525 ;
      RECT 0.395 1.655 0.655 1.815 ;
      RECT 0.445 1.735 0.605 2.105 ;
      RECT 0.445 2.025 0.765 2.185 ;
      RECT 0.480 4.160 0.895 4.380 ;
      RECT 0.535 2.025 0.795 2.185 ;
      RECT 0.635 0.365 0.895 0.525 ;
      RECT 0.635 2.945 0.895 3.105 ;
      RECT 0.685 0.445 0.845 1.445 ;
      RECT 0.685 2.025 0.845 3.025 ;
      RECT 0.735 1.285 0.995 1.445 ;
      RECT 0.765 1.285 1.085 1.445 ;
      RECT 0.875 1.655 1.135 1.815 ;
      RECT 0.925 1.365 1.085 1.735 ;
      RECT 1.025 0.815 1.395 1.065 ;
      RECT 1.055 2.000 1.435 2.240 ;
      RECT 1.130 0.340 1.440 0.635 ;
      RECT 1.145 2.945 1.405 3.105 ;
      RECT 1.145 3.785 1.405 3.945 ;
      RECT 1.170 3.290 1.380 3.580 ;
      RECT 1.195 2.945 1.355 3.945 ;
    LAYER Metal2 ;
      RECT 0.175 2.415 0.910 2.615 ;
      RECT 0.480 4.175 1.320 4.375 ;
      RECT 0.620 0.840 1.355 1.040 ;
  END
END bitcell_8t

END LIBRARY
