# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sae_driver
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sae_driver 0 0 ;
  SIZE 4.150 BY 5.110 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.160 2.000 1.730 2.160 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.080 0.340 2.240 4.570 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.950 4.150 5.110 ;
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
      RECT 0.260 1.020 0.520 1.180 ;
      RECT 0.260 2.370 0.520 2.530 ;
      RECT 0.310 0.000 0.470 1.180 ;
      RECT 0.310 2.370 0.470 5.110 ;
      RECT 0.770 0.340 1.030 0.500 ;
      RECT 0.770 4.410 1.030 4.570 ;
      RECT 0.820 0.340 0.980 4.570 ;
      RECT 0.820 1.660 1.900 1.820 ;
      RECT 1.280 1.020 1.540 1.180 ;
      RECT 1.280 2.370 1.540 2.530 ;
      RECT 1.330 0.000 1.490 1.180 ;
      RECT 1.330 2.370 1.490 5.110 ;
      RECT 2.030 0.340 2.290 0.500 ;
      RECT 2.030 4.410 2.290 4.570 ;
      RECT 2.080 2.000 3.260 2.160 ;
      RECT 2.540 1.020 2.800 1.180 ;
      RECT 2.540 2.370 2.800 2.530 ;
      RECT 2.590 0.000 2.750 1.180 ;
      RECT 2.590 2.370 2.750 5.110 ;
      RECT 3.050 0.340 3.310 0.500 ;
      RECT 3.050 4.410 3.310 4.570 ;
      RECT 3.100 0.340 3.260 4.570 ;
      RECT 3.560 1.020 3.820 1.180 ;
      RECT 3.560 2.370 3.820 2.530 ;
      RECT 3.610 0.000 3.770 1.180 ;
      RECT 3.610 2.370 3.770 5.110 ;
  END
END sae_driver

END LIBRARY
