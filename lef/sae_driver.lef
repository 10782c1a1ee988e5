# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sae_driver
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sae_driver 0 0 ;
  SIZE 4.260 BY 6.610 ;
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
        RECT 2.190 0.340 2.350 6.090 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 6.450 4.260 6.610 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 4.260 0.160 ;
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
      RECT 0.820 2.160 2.010 2.320 ;
      RECT 1.280 1.700 1.540 1.860 ;
      RECT 1.280 2.870 1.540 3.030 ;
      RECT 1.330 0.000 1.490 1.860 ;
      RECT 1.330 2.870 1.490 6.610 ;
      RECT 2.140 0.340 2.400 0.500 ;
      RECT 2.140 5.930 2.400 6.090 ;
      RECT 2.190 2.500 3.370 2.660 ;
      RECT 2.650 1.700 2.910 1.860 ;
      RECT 2.650 2.870 2.910 3.030 ;
      RECT 2.700 0.000 2.860 1.860 ;
      RECT 2.700 2.870 2.860 6.610 ;
      RECT 3.160 0.340 3.420 0.500 ;
      RECT 3.160 5.930 3.420 6.090 ;
      RECT 3.210 0.340 3.370 6.090 ;
      RECT 3.670 1.700 3.930 1.860 ;
      RECT 3.670 2.870 3.930 3.030 ;
      RECT 3.720 0.000 3.880 1.860 ;
      RECT 3.720 2.870 3.880 6.610 ;
  END
END sae_driver

END LIBRARY
