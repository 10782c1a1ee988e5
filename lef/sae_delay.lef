# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sae_delay
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sae_delay 0 0 ;
  SIZE 3.120 BY 2.005 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.210 1.050 1.780 1.210 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.580 0.340 2.740 1.580 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 1.845 3.120 2.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 3.120 0.160 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.260 0.340 0.520 0.500 ;
      RECT 0.260 1.420 0.520 1.580 ;
      RECT 0.310 0.000 0.470 0.500 ;
      RECT 0.310 1.420 0.470 2.005 ;
      RECT 0.770 0.340 1.030 0.500 ;
      RECT 0.770 1.420 1.030 1.580 ;
      RECT 0.820 0.340 0.980 1.580 ;
      RECT 0.820 0.710 2.350 0.870 ;
      RECT 1.650 0.340 1.910 0.500 ;
      RECT 1.650 1.420 1.910 1.580 ;
      RECT 1.700 0.000 1.860 0.500 ;
      RECT 1.700 1.420 1.860 2.005 ;
      RECT 2.530 0.340 2.790 0.500 ;
      RECT 2.530 1.420 2.790 1.580 ;
  END
END sae_delay

END LIBRARY
