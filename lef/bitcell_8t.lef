# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bitcell_8t
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bitcell_8t 0 0 ;
  SIZE 1.530 BY 4.575 ;
  SYMMETRY X Y ;
  SITE pecan_site ;
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.830 1.530 4.030 ;
    END
  END RBL
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.075 0.000 1.275 4.575 ;
    END
  END RWL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.310 1.530 1.510 ;
        RECT 0.000 2.070 1.530 2.270 ;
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
        RECT 0.000 3.400 1.530 3.600 ;
    END
  END VSS
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.990 1.530 3.190 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.390 1.530 0.590 ;
    END
  END WBLB
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.665 0.000 0.865 4.575 ;
    END
  END WWL
  OBS
    LAYER Metal1 ;
      RECT 0.090 2.940 0.400 3.240 ;
      RECT 0.090 3.780 0.400 4.080 ;
      RECT 0.095 1.290 0.475 1.530 ;
      RECT 0.125 0.410 0.385 0.570 ;
      RECT 0.175 0.000 0.335 0.570 ;
      RECT 0.205 2.430 0.505 2.740 ;
      RECT 0.395 1.710 0.655 1.870 ;
      RECT 0.445 1.790 0.605 2.170 ;
      RECT 0.445 2.090 0.765 2.250 ;
      RECT 0.480 4.245 0.915 4.455 ;
      RECT 0.560 2.090 0.820 2.250 ;
      RECT 0.635 0.410 0.895 0.570 ;
      RECT 0.635 3.010 0.895 3.170 ;
      RECT 0.685 0.490 0.845 1.490 ;
      RECT 0.685 2.090 0.845 3.090 ;
      RECT 0.710 1.330 0.970 1.490 ;
      RECT 0.765 1.330 1.085 1.490 ;
      RECT 0.875 1.710 1.135 1.870 ;
      RECT 0.925 1.410 1.085 1.790 ;
      RECT 1.025 0.820 1.325 1.130 ;
      RECT 1.055 2.050 1.435 2.290 ;
      RECT 1.130 0.340 1.440 0.640 ;
      RECT 1.145 3.010 1.405 3.170 ;
      RECT 1.145 3.850 1.405 4.010 ;
      RECT 1.170 3.355 1.380 3.645 ;
      RECT 1.195 3.010 1.355 4.010 ;
    LAYER Metal2 ;
      RECT 0.210 2.485 0.935 2.685 ;
      RECT 0.480 4.250 1.320 4.450 ;
      RECT 0.620 0.875 1.345 1.075 ;
  END
END bitcell_8t

END LIBRARY
