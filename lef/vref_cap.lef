# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO vref_cap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN vref_cap 0 0 ;
  SIZE 10.030 BY 3.840 ;
  SYMMETRY X Y ;
  PIN VREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.105 3.435 9.925 3.735 ;
    END
  END VREF
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 10.030 0.415 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.110 3.480 9.920 3.690 ;
      RECT 0.175 0.335 0.335 3.240 ;
      RECT 2.555 0.335 2.715 3.240 ;
      RECT 4.935 0.335 5.095 3.240 ;
      RECT 7.315 0.335 7.475 3.240 ;
      RECT 9.695 0.335 9.855 3.240 ;
    LAYER Metal2 ;
      RECT 0.110 3.485 9.920 3.685 ;
  END
END vref_cap

END LIBRARY
