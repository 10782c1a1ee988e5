# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO write_driver
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN write_driver 0 0 ;
  SIZE 5.145 BY 4.480 ;
  SYMMETRY X Y ;
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.735 1.770 1.115 2.150 ;
    END
  END DIN
  PIN PREB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.870 0.000 4.070 4.480 ;
    END
  END PREB
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.765 5.145 3.965 ;
    END
  END RBL
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.280 0.000 4.480 4.480 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 4.320 5.145 4.480 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 5.145 0.160 ;
      LAYER Metal2 ;
        RECT 0.000 3.335 1.220 3.535 ;
    END
  END VSS
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.925 1.570 3.125 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.345 3.700 0.545 ;
    END
  END WBLB
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.325 0.000 0.525 4.480 ;
    END
  END WE
  OBS
    LAYER Metal1 ;
      RECT 0.110 0.340 0.400 0.550 ;
      RECT 0.110 2.710 0.400 3.130 ;
      RECT 0.125 1.050 0.385 1.210 ;
      RECT 0.125 3.390 0.385 3.550 ;
      RECT 0.175 0.340 0.335 1.210 ;
      RECT 0.175 2.710 0.335 3.550 ;
      RECT 0.280 1.390 0.570 1.710 ;
      RECT 0.930 3.330 1.220 3.550 ;
      RECT 0.945 0.000 1.205 0.160 ;
      RECT 0.995 0.000 1.155 3.550 ;
      RECT 1.470 0.750 1.760 0.960 ;
      RECT 1.485 0.000 1.745 0.415 ;
      RECT 1.535 0.750 1.695 2.500 ;
      RECT 1.915 1.800 2.205 2.120 ;
      RECT 2.390 0.750 2.680 0.960 ;
      RECT 2.455 0.750 2.615 1.315 ;
      RECT 2.495 1.800 2.785 2.120 ;
      RECT 2.915 0.780 3.175 0.940 ;
      RECT 2.965 0.780 3.125 4.480 ;
      RECT 3.410 0.340 3.700 0.550 ;
      RECT 3.410 2.265 3.700 2.475 ;
      RECT 3.410 3.760 3.700 3.980 ;
      RECT 3.425 0.780 3.685 0.940 ;
      RECT 3.425 1.890 3.685 2.050 ;
      RECT 3.425 3.140 3.685 3.300 ;
      RECT 3.475 0.340 3.635 0.940 ;
      RECT 3.475 1.890 3.635 2.475 ;
      RECT 3.475 3.140 3.635 3.980 ;
      RECT 3.580 1.390 3.870 1.710 ;
      RECT 3.595 2.700 4.115 2.960 ;
      RECT 4.075 0.340 4.525 0.600 ;
      RECT 4.245 0.780 4.505 0.940 ;
      RECT 4.295 0.780 4.455 4.480 ;
    LAYER Metal2 ;
      RECT 0.280 1.450 3.870 1.650 ;
      RECT 0.780 1.860 2.785 2.060 ;
      RECT 1.280 2.270 3.700 2.470 ;
      RECT 1.470 0.755 2.680 0.955 ;
      RECT 3.610 2.730 4.335 2.930 ;
      RECT 4.020 0.370 4.740 0.570 ;
    LAYER Metal3 ;
      RECT 1.325 2.225 1.525 3.170 ;
  END
END write_driver

END LIBRARY
