# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bitcell_8t
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bitcell_8t 0 0 ;
  SIZE 1.680 BY 4.515 ;
  SYMMETRY X Y ;
  SITE pecan_site ;
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.800 1.680 4.000 ;
    END
  END RBL
  PIN RWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.150 0.000 1.350 4.515 ;
    END
  END RWL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.280 1.680 1.480 ;
        RECT 0.000 2.040 1.680 2.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.680 0.160 ;
      LAYER Metal2 ;
        RECT 0.000 3.370 1.680 3.570 ;
    END
  END VSS
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.960 1.680 3.160 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.360 1.680 0.560 ;
    END
  END WBLB
  PIN WWL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.740 0.000 0.940 4.515 ;
    END
  END WWL
  OBS
    LAYER Metal1 ;
      RECT 0.095 1.260 0.475 1.500 ;
      RECT 0.095 2.940 0.475 3.180 ;
      RECT 0.095 3.780 0.475 4.020 ;
      RECT 0.200 0.380 0.460 0.540 ;
      RECT 0.250 0.000 0.410 0.540 ;
      RECT 0.280 2.400 0.580 2.710 ;
      RECT 0.455 1.680 0.715 1.840 ;
      RECT 0.505 1.760 0.665 2.140 ;
      RECT 0.505 2.060 0.840 2.220 ;
      RECT 0.555 4.190 0.960 4.415 ;
      RECT 0.710 0.380 0.970 0.540 ;
      RECT 0.710 1.300 0.970 1.460 ;
      RECT 0.710 2.060 0.970 2.220 ;
      RECT 0.710 2.980 0.970 3.140 ;
      RECT 0.760 0.460 0.920 1.380 ;
      RECT 0.760 2.140 0.920 3.060 ;
      RECT 0.840 1.300 1.175 1.460 ;
      RECT 0.965 1.680 1.225 1.840 ;
      RECT 1.015 1.380 1.175 1.760 ;
      RECT 1.100 0.760 1.400 1.070 ;
      RECT 1.205 0.340 1.585 0.580 ;
      RECT 1.205 2.020 1.585 2.260 ;
      RECT 1.220 2.980 1.480 3.140 ;
      RECT 1.220 3.820 1.480 3.980 ;
      RECT 1.245 3.325 1.455 3.615 ;
      RECT 1.270 2.980 1.430 3.980 ;
    LAYER Metal2 ;
      RECT 0.285 2.455 1.010 2.655 ;
      RECT 0.555 4.210 1.395 4.410 ;
      RECT 0.695 0.815 1.420 1.015 ;
  END
END bitcell_8t

END LIBRARY
