# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO write_driver
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN write_driver 0 0 ;
  SIZE 5.350 BY 4.480 ;
  SYMMETRY X Y ;
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.940 1.770 1.320 2.150 ;
    END
  END DIN
  PIN PREB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.075 0.000 4.275 4.480 ;
    END
  END PREB
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.765 5.350 3.965 ;
    END
  END RBL
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.485 0.000 4.685 4.480 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 4.320 5.350 4.480 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 5.350 0.160 ;
      LAYER Metal2 ;
        RECT 0.000 3.335 1.425 3.535 ;
    END
  END VSS
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.925 1.775 3.125 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.345 3.905 0.545 ;
    END
  END WBLB
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.530 0.000 0.730 4.480 ;
    END
  END WE
  OBS
    LAYER Metal1 ;
      RECT 0.315 0.340 0.605 0.550 ;
      RECT 0.315 2.710 0.605 3.130 ;
      RECT 0.330 1.050 0.590 1.210 ;
      RECT 0.330 3.390 0.590 3.550 ;
      RECT 0.380 0.340 0.540 1.210 ;
      RECT 0.380 2.710 0.540 3.550 ;
      RECT 0.485 1.390 0.775 1.710 ;
      RECT 1.135 3.330 1.425 3.550 ;
      RECT 1.150 0.000 1.410 0.160 ;
      RECT 1.200 0.000 1.360 3.550 ;
      RECT 1.675 0.750 1.965 0.960 ;
      RECT 1.690 0.000 1.950 0.415 ;
      RECT 1.740 0.750 1.900 2.500 ;
      RECT 2.120 1.800 2.410 2.120 ;
      RECT 2.595 0.750 2.885 0.960 ;
      RECT 2.660 0.750 2.820 1.315 ;
      RECT 2.700 1.800 2.990 2.120 ;
      RECT 3.120 0.780 3.380 0.940 ;
      RECT 3.170 0.780 3.330 4.480 ;
      RECT 3.615 0.340 3.905 0.550 ;
      RECT 3.615 2.265 3.905 2.475 ;
      RECT 3.615 3.760 3.905 3.980 ;
      RECT 3.630 0.780 3.890 0.940 ;
      RECT 3.630 1.890 3.890 2.050 ;
      RECT 3.630 3.140 3.890 3.300 ;
      RECT 3.680 0.340 3.840 0.940 ;
      RECT 3.680 1.890 3.840 2.475 ;
      RECT 3.680 3.140 3.840 3.980 ;
      RECT 3.785 1.390 4.075 1.710 ;
      RECT 3.800 2.700 4.320 2.960 ;
      RECT 4.280 0.340 4.730 0.600 ;
      RECT 4.450 0.780 4.710 0.940 ;
      RECT 4.500 0.780 4.660 4.480 ;
    LAYER Metal2 ;
      RECT 0.485 1.450 4.075 1.650 ;
      RECT 0.985 1.860 2.990 2.060 ;
      RECT 1.485 2.270 3.905 2.470 ;
      RECT 1.675 0.755 2.885 0.955 ;
      RECT 3.810 2.730 4.535 2.930 ;
      RECT 4.220 0.370 4.945 0.570 ;
    LAYER Metal3 ;
      RECT 1.530 2.225 1.730 3.170 ;
  END
END write_driver

END LIBRARY
