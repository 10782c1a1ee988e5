# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO wordline_driver
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN wordline_driver 0 0 ;
  SIZE 3.060 BY 4.290 ;
  SYMMETRY X Y ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.535 3.060 1.735 ;
    END
  END EN
  PIN SEL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 1.125 2.955 1.325 ;
    END
  END SEL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.820 3.060 4.290 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 3.060 0.415 ;
    END
  END VSS
  PIN WL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.105 2.950 2.955 3.150 ;
    END
  END WL
  OBS
    LAYER Metal1 ;
      RECT 0.355 0.885 0.615 1.045 ;
      RECT 0.355 2.290 0.615 2.450 ;
      RECT 0.405 0.885 0.565 2.080 ;
      RECT 0.405 1.920 2.010 2.080 ;
      RECT 0.405 2.290 0.565 4.290 ;
      RECT 0.745 1.555 1.075 1.715 ;
      RECT 0.865 2.290 1.125 2.450 ;
      RECT 0.890 1.080 1.100 1.370 ;
      RECT 0.915 1.225 1.075 1.715 ;
      RECT 0.915 1.920 1.075 2.450 ;
      RECT 1.255 1.530 1.690 1.740 ;
      RECT 1.425 0.885 1.685 1.045 ;
      RECT 1.425 2.290 1.685 2.450 ;
      RECT 1.475 0.000 1.635 1.045 ;
      RECT 1.475 2.290 1.635 4.290 ;
      RECT 2.140 0.885 2.400 1.045 ;
      RECT 2.140 2.905 2.400 3.195 ;
      RECT 2.190 0.885 2.350 3.130 ;
  END
END wordline_driver

END LIBRARY
