# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sense_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sense_latch 0 0 ;
  SIZE 8.090 BY 8.520 ;
  SYMMETRY X Y ;
  PIN DOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.055 5.775 7.265 5.975 ;
    END
  END DOUT
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.685 0.785 2.115 ;
    END
  END RBL
  PIN SAE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.490 7.465 4.350 7.665 ;
    END
  END SAE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 8.000 8.090 8.520 ;
    END
  END VDD
  PIN VREF
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.095 1.685 3.305 2.115 ;
    END
  END VREF
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 8.090 0.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.185 1.755 0.395 2.045 ;
      RECT 0.210 1.755 0.370 4.390 ;
      RECT 0.380 4.570 0.540 6.870 ;
      RECT 0.380 4.570 1.050 4.730 ;
      RECT 0.530 7.350 0.740 7.780 ;
      RECT 0.890 2.430 1.050 4.730 ;
      RECT 0.920 6.610 1.080 8.000 ;
      RECT 1.015 4.910 1.225 5.610 ;
      RECT 1.405 5.320 1.615 5.610 ;
      RECT 1.430 2.430 1.590 6.870 ;
      RECT 1.445 1.755 1.655 2.045 ;
      RECT 1.470 0.680 1.630 2.045 ;
      RECT 1.580 7.350 1.790 7.780 ;
      RECT 1.835 1.820 2.495 1.980 ;
      RECT 1.970 6.610 2.130 8.000 ;
      RECT 1.980 0.000 2.140 1.640 ;
      RECT 2.310 7.420 2.520 7.710 ;
      RECT 2.335 1.820 2.495 7.565 ;
      RECT 2.705 1.755 2.915 2.045 ;
      RECT 2.730 1.755 2.890 4.390 ;
      RECT 2.900 4.570 3.060 6.870 ;
      RECT 2.900 4.570 3.570 4.730 ;
      RECT 3.050 7.350 3.260 7.780 ;
      RECT 3.410 2.430 3.570 4.730 ;
      RECT 3.440 6.610 3.600 8.000 ;
      RECT 3.535 4.910 3.745 5.610 ;
      RECT 3.925 4.910 4.135 5.200 ;
      RECT 3.950 2.430 4.110 6.870 ;
      RECT 4.100 7.350 4.310 7.780 ;
      RECT 4.490 6.610 4.650 8.000 ;
      RECT 5.000 0.000 5.160 4.390 ;
      RECT 5.000 6.610 5.160 8.000 ;
      RECT 5.095 5.730 5.305 6.430 ;
      RECT 5.485 5.730 5.695 6.020 ;
      RECT 5.510 4.570 5.670 6.870 ;
      RECT 5.510 4.570 6.180 4.730 ;
      RECT 5.875 4.910 6.085 5.610 ;
      RECT 6.020 4.130 6.180 4.730 ;
      RECT 6.020 6.610 6.180 8.000 ;
      RECT 6.530 0.000 6.690 4.390 ;
      RECT 6.530 6.610 6.690 8.000 ;
      RECT 6.625 5.730 6.835 6.430 ;
      RECT 7.015 6.140 7.225 6.430 ;
      RECT 7.040 4.570 7.200 6.870 ;
      RECT 7.040 4.570 7.710 4.730 ;
      RECT 7.405 4.910 7.615 5.610 ;
      RECT 7.550 4.130 7.710 4.730 ;
      RECT 7.550 6.610 7.710 8.000 ;
    LAYER Metal2 ;
      RECT 0.145 1.800 2.955 2.000 ;
      RECT 0.975 4.955 7.655 5.155 ;
      RECT 0.975 5.365 7.655 5.565 ;
      RECT 5.055 6.185 7.265 6.385 ;
  END
END sense_latch

END LIBRARY
