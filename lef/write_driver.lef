# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO write_driver
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN write_driver 0 0 ;
  SIZE 1.980 BY 10.095 ;
  SYMMETRY X Y ;
  PIN DIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.460 4.520 1.520 4.720 ;
    END
  END DIN
  PIN PREB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.730 1.980 0.930 ;
    END
  END PREB
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.890 1.095 1.090 10.095 ;
    END
  END RBL
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.210 1.980 2.410 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.980 0.160 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 9.935 1.980 10.095 ;
    END
  END VSS
  PIN WBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.360 2.635 0.560 10.095 ;
    END
  END WBL
  PIN WBLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.420 3.615 1.620 10.095 ;
    END
  END WBLB
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.250 1.980 3.450 ;
    END
  END WE
  OBS
    LAYER Metal1 ;
      RECT 0.310 1.085 0.610 1.395 ;
      RECT 0.310 2.625 0.610 2.935 ;
      RECT 0.310 3.605 0.610 3.915 ;
      RECT 0.310 6.635 0.610 6.945 ;
      RECT 0.310 8.175 0.610 8.485 ;
      RECT 0.790 0.700 1.145 0.960 ;
      RECT 0.790 3.220 1.145 3.480 ;
      RECT 0.905 2.180 1.260 2.440 ;
      RECT 0.905 4.490 1.260 4.750 ;
      RECT 0.905 9.270 1.260 9.530 ;
      RECT 0.920 4.930 1.080 9.530 ;
      RECT 0.920 9.270 1.180 9.530 ;
      RECT 1.050 0.000 1.650 0.520 ;
      RECT 1.050 9.710 1.650 10.095 ;
      RECT 1.440 0.000 1.600 5.190 ;
      RECT 1.440 6.150 1.600 10.095 ;
    LAYER Metal2 ;
      RECT 0.315 1.140 1.135 1.340 ;
      RECT 0.315 2.680 1.040 2.880 ;
      RECT 0.315 3.660 1.665 3.860 ;
      RECT 0.315 6.690 1.665 6.890 ;
      RECT 0.315 8.230 1.040 8.430 ;
  END
END write_driver

END LIBRARY
