# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sae_driver
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sae_driver 0 0 ;
  SIZE 4.150 BY 6.610 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.160 2.500 1.730 2.660 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.080 0.340 2.240 6.090 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.450 4.150 6.610 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 4.150 0.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 1.700 0.520 1.860 ;
      RECT 0.260 2.870 0.520 3.030 ;
      RECT 0.310 0.000 0.470 1.860 ;
      RECT 0.310 2.870 0.470 6.610 ;
      RECT 0.770 0.340 1.030 0.500 ;
      RECT 0.770 5.930 1.030 6.090 ;
      RECT 0.820 0.340 0.980 6.090 ;
      RECT 0.820 2.160 1.900 2.320 ;
      RECT 1.280 1.700 1.540 1.860 ;
      RECT 1.280 2.870 1.540 3.030 ;
      RECT 1.330 0.000 1.490 1.860 ;
      RECT 1.330 2.870 1.490 6.610 ;
      RECT 2.030 0.340 2.290 0.500 ;
      RECT 2.030 5.930 2.290 6.090 ;
      RECT 2.080 2.500 3.260 2.660 ;
      RECT 2.540 1.700 2.800 1.860 ;
      RECT 2.540 2.870 2.800 3.030 ;
      RECT 2.590 0.000 2.750 1.860 ;
      RECT 2.590 2.870 2.750 6.610 ;
      RECT 3.050 0.340 3.310 0.500 ;
      RECT 3.050 5.930 3.310 6.090 ;
      RECT 3.100 0.340 3.260 6.090 ;
      RECT 3.560 1.700 3.820 1.860 ;
      RECT 3.560 2.870 3.820 3.030 ;
      RECT 3.610 0.000 3.770 1.860 ;
      RECT 3.610 2.870 3.770 6.610 ;
  END
END sae_driver

END LIBRARY
