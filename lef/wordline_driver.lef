# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wordline_driver
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN wordline_driver 0 0 ;
  SIZE 3.130 BY 3.160 ;
  SYMMETRY X Y ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.670 1.350 2.240 1.510 ;
    END
  END EN
  PIN SEL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.580 1.350 1.150 1.510 ;
    END
  END SEL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.000 3.130 3.160 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 3.130 0.160 ;
    END
  END VSS
  PIN WL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.405 2.380 3.130 2.580 ;
    END
  END WL
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.340 0.520 0.500 ;
      RECT 0.260 1.720 0.520 1.880 ;
      RECT 0.310 0.000 0.470 0.500 ;
      RECT 0.310 1.720 0.470 3.160 ;
      RECT 0.770 0.340 1.030 0.500 ;
      RECT 0.770 1.720 1.030 1.880 ;
      RECT 0.820 0.340 0.980 1.170 ;
      RECT 0.820 1.010 2.410 1.170 ;
      RECT 0.820 1.720 0.980 3.160 ;
      RECT 1.280 1.720 1.540 1.880 ;
      RECT 1.330 1.010 1.490 1.880 ;
      RECT 1.820 0.340 2.080 0.500 ;
      RECT 1.820 1.720 2.080 1.880 ;
      RECT 1.870 0.000 2.030 0.500 ;
      RECT 1.870 1.720 2.030 3.160 ;
      RECT 2.540 0.340 2.800 0.500 ;
      RECT 2.540 2.335 2.800 2.625 ;
      RECT 2.590 0.340 2.750 2.560 ;
  END
END wordline_driver

END LIBRARY
