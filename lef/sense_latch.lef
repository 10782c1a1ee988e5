# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sense_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sense_latch 0 0 ;
  SIZE 8.595 BY 14.420 ;
  SYMMETRY X Y ;
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.560 10.775 7.770 10.975 ;
    END
  END DOUT
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.540 2.685 0.750 3.115 ;
    END
  END RBL
  PIN SAE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.555 13.365 4.855 13.565 ;
    END
  END SAE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 13.900 8.595 14.420 ;
    END
  END VDD
  PIN VREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.330 2.685 3.540 3.115 ;
    END
  END VREF
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 8.595 0.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.150 2.755 0.360 3.045 ;
      RECT 0.175 2.755 0.335 9.370 ;
      RECT 0.445 9.570 0.605 11.870 ;
      RECT 0.445 9.570 1.115 9.730 ;
      RECT 0.595 13.250 0.805 13.680 ;
      RECT 0.955 3.430 1.115 9.730 ;
      RECT 0.985 11.610 1.145 13.900 ;
      RECT 1.250 9.910 1.460 10.610 ;
      RECT 1.545 2.755 1.755 3.045 ;
      RECT 1.570 0.680 1.730 3.045 ;
      RECT 1.640 10.320 1.850 10.610 ;
      RECT 1.665 3.430 1.825 13.070 ;
      RECT 1.815 13.250 2.025 13.680 ;
      RECT 1.935 2.820 2.730 2.980 ;
      RECT 2.080 0.000 2.240 2.640 ;
      RECT 2.205 11.610 2.365 13.900 ;
      RECT 2.545 13.320 2.755 13.610 ;
      RECT 2.570 2.820 2.730 13.465 ;
      RECT 2.940 2.755 3.150 3.045 ;
      RECT 2.965 2.755 3.125 9.370 ;
      RECT 3.235 9.570 3.395 11.870 ;
      RECT 3.235 9.570 3.905 9.730 ;
      RECT 3.385 13.250 3.595 13.680 ;
      RECT 3.745 3.430 3.905 9.730 ;
      RECT 3.775 11.610 3.935 13.900 ;
      RECT 4.040 9.910 4.250 10.610 ;
      RECT 4.430 9.910 4.640 10.200 ;
      RECT 4.455 3.430 4.615 13.070 ;
      RECT 4.605 13.250 4.815 13.680 ;
      RECT 4.995 11.610 5.155 13.900 ;
      RECT 5.505 0.000 5.665 9.390 ;
      RECT 5.505 11.610 5.665 13.900 ;
      RECT 5.600 10.730 5.810 11.430 ;
      RECT 5.990 10.730 6.200 11.020 ;
      RECT 6.015 9.570 6.175 11.870 ;
      RECT 6.015 9.570 6.685 9.730 ;
      RECT 6.380 9.910 6.590 10.610 ;
      RECT 6.525 9.130 6.685 9.730 ;
      RECT 6.525 11.610 6.685 13.900 ;
      RECT 7.035 0.000 7.195 9.390 ;
      RECT 7.035 11.610 7.195 13.900 ;
      RECT 7.130 10.730 7.340 11.430 ;
      RECT 7.520 11.140 7.730 11.430 ;
      RECT 7.545 9.570 7.705 11.870 ;
      RECT 7.545 9.570 8.215 9.730 ;
      RECT 7.910 9.910 8.120 10.610 ;
      RECT 8.055 9.130 8.215 9.730 ;
      RECT 8.055 11.610 8.215 13.900 ;
    LAYER Metal2 ;
      RECT 0.110 2.800 3.190 3.000 ;
      RECT 1.210 9.955 8.160 10.155 ;
      RECT 1.210 10.365 8.160 10.565 ;
      RECT 5.560 11.185 7.770 11.385 ;
  END
END sense_latch

END LIBRARY
