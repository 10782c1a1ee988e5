# Written by pecan.lef from the cell's GDS (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO toy
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN toy 0 0 ;
  SIZE 1.000 BY 2.000 ;
  SYMMETRY X Y ;
  SITE pecan_site ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.200 0.500 0.400 1.500 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 1.800 1.000 2.000 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.500 0.200 0.800 0.500 ;
  END
END toy

END LIBRARY
