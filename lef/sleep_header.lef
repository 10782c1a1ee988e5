# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sleep_header
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sleep_header 0 0 ;
  SIZE 10.100 BY 3.920 ;
  SYMMETRY X Y ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.550 8.495 0.850 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.615 10.100 3.920 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.030 10.100 0.330 ;
    END
  END VSS
  PIN VVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 10.100 2.375 ;
    END
  END VVDD
  OBS
    LAYER Metal1 ;
      RECT 0.240 3.380 9.860 3.680 ;
      RECT 0.315 1.070 0.605 3.380 ;
      RECT 0.825 1.070 1.115 3.030 ;
      RECT 1.335 1.070 1.625 3.380 ;
      RECT 1.845 1.070 2.135 3.030 ;
      RECT 2.355 1.070 2.645 3.380 ;
      RECT 2.865 1.070 3.155 3.030 ;
      RECT 3.375 1.070 3.665 3.380 ;
      RECT 3.885 1.070 4.175 3.030 ;
      RECT 4.395 1.070 4.685 3.380 ;
      RECT 4.905 1.070 5.195 3.030 ;
      RECT 5.415 1.070 5.705 3.380 ;
      RECT 5.925 1.070 6.215 3.030 ;
      RECT 6.435 1.070 6.725 3.380 ;
      RECT 6.945 1.070 7.235 3.030 ;
      RECT 7.455 1.070 7.745 3.380 ;
      RECT 7.965 1.070 8.255 3.030 ;
      RECT 8.475 1.070 8.765 3.380 ;
      RECT 8.985 0.550 9.275 1.070 ;
      RECT 8.985 0.550 9.515 0.850 ;
      RECT 8.985 1.070 9.275 2.030 ;
      RECT 9.495 1.070 9.785 3.380 ;
  END
END sleep_header

END LIBRARY
