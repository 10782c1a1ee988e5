# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sae_chain
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sae_chain 0 0 ;
  SIZE 11.120 BY 6.610 ;
  SYMMETRY X Y ;
  PIN RE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 0.955 0.505 1.355 ;
    END
  END RE
  PIN SAE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.615 2.405 11.015 2.805 ;
    END
  END SAE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.450 11.120 6.610 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 11.120 0.160 ;
        RECT 3.120 0.000 6.240 0.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 3.120 0.160 ;
      RECT 0.000 1.845 3.120 2.005 ;
      RECT 0.260 0.340 0.520 0.500 ;
      RECT 0.260 1.420 0.520 1.580 ;
      RECT 0.310 0.000 0.470 0.500 ;
      RECT 0.310 1.420 0.470 2.005 ;
      RECT 0.770 0.340 1.030 0.500 ;
      RECT 0.770 1.420 1.030 1.580 ;
      RECT 0.820 0.340 0.980 1.580 ;
      RECT 0.820 0.710 2.350 0.870 ;
      RECT 1.210 1.050 1.780 1.210 ;
      RECT 1.275 1.050 1.565 1.260 ;
      RECT 1.650 0.340 1.910 0.500 ;
      RECT 1.650 1.420 1.910 1.580 ;
      RECT 1.700 0.000 1.860 0.500 ;
      RECT 1.700 1.420 1.860 2.005 ;
      RECT 2.530 0.340 2.790 0.500 ;
      RECT 2.530 1.420 2.790 1.580 ;
      RECT 2.555 0.950 2.765 1.240 ;
      RECT 2.580 0.340 2.740 1.580 ;
      RECT 3.120 1.845 6.240 2.005 ;
      RECT 3.380 0.340 3.640 0.500 ;
      RECT 3.380 1.420 3.640 1.580 ;
      RECT 3.430 0.000 3.590 0.500 ;
      RECT 3.430 1.420 3.590 2.005 ;
      RECT 3.890 0.340 4.150 0.500 ;
      RECT 3.890 1.420 4.150 1.580 ;
      RECT 3.940 0.340 4.100 1.580 ;
      RECT 3.940 0.710 5.470 0.870 ;
      RECT 4.330 1.050 4.900 1.210 ;
      RECT 4.395 1.050 4.685 1.260 ;
      RECT 4.770 0.340 5.030 0.500 ;
      RECT 4.770 1.420 5.030 1.580 ;
      RECT 4.820 0.000 4.980 0.500 ;
      RECT 4.820 1.420 4.980 2.005 ;
      RECT 5.650 0.340 5.910 0.500 ;
      RECT 5.650 1.420 5.910 1.580 ;
      RECT 5.675 0.950 5.885 1.240 ;
      RECT 5.700 0.340 5.860 1.580 ;
      RECT 6.080 1.845 6.240 6.610 ;
      RECT 6.860 0.000 11.120 0.160 ;
      RECT 6.860 6.450 11.120 6.610 ;
      RECT 7.120 1.700 7.380 1.860 ;
      RECT 7.120 2.870 7.380 3.030 ;
      RECT 7.170 0.000 7.330 1.860 ;
      RECT 7.170 2.870 7.330 6.610 ;
      RECT 7.630 0.340 7.890 0.500 ;
      RECT 7.630 5.930 7.890 6.090 ;
      RECT 7.680 0.340 7.840 6.090 ;
      RECT 7.680 2.160 8.870 2.320 ;
      RECT 8.020 2.500 8.590 2.660 ;
      RECT 8.140 1.700 8.400 1.860 ;
      RECT 8.140 2.870 8.400 3.030 ;
      RECT 8.190 0.000 8.350 1.860 ;
      RECT 8.190 2.870 8.350 6.610 ;
      RECT 8.485 2.500 8.775 2.710 ;
      RECT 9.000 0.340 9.260 0.500 ;
      RECT 9.000 5.930 9.260 6.090 ;
      RECT 9.025 2.460 9.235 2.750 ;
      RECT 9.050 0.340 9.210 6.090 ;
      RECT 9.050 2.500 10.230 2.660 ;
      RECT 9.510 1.700 9.770 1.860 ;
      RECT 9.510 2.870 9.770 3.030 ;
      RECT 9.560 0.000 9.720 1.860 ;
      RECT 9.560 2.870 9.720 6.610 ;
      RECT 10.020 0.340 10.280 0.500 ;
      RECT 10.020 5.930 10.280 6.090 ;
      RECT 10.070 0.340 10.230 6.090 ;
      RECT 10.530 1.700 10.790 1.860 ;
      RECT 10.530 2.870 10.790 3.030 ;
      RECT 10.580 0.000 10.740 1.860 ;
      RECT 10.580 2.870 10.740 6.610 ;
    LAYER Metal2 ;
      RECT 0.160 1.055 1.565 1.255 ;
      RECT 2.515 0.995 4.640 1.195 ;
      RECT 4.440 0.995 4.640 1.300 ;
      RECT 5.635 0.995 8.730 1.195 ;
      RECT 8.530 0.995 8.730 2.750 ;
      RECT 8.985 2.505 10.960 2.705 ;
  END
END sae_chain

END LIBRARY
