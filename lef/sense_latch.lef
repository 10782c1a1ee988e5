# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sense_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sense_latch 0 0 ;
  SIZE 9.830 BY 14.470 ;
  SYMMETRY X Y ;
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.705 10.005 9.515 10.205 ;
    END
  END DOUT
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.805 2.735 3.015 3.165 ;
    END
  END RBL
  PIN SAE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.820 13.415 7.010 13.615 ;
    END
  END SAE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 13.950 9.830 14.470 ;
    END
  END VDD
  PIN VREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.815 2.735 7.025 3.165 ;
    END
  END VREF
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 9.830 0.310 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.355 11.190 0.565 11.480 ;
      RECT 0.380 0.000 0.540 9.440 ;
      RECT 0.380 9.620 0.540 11.920 ;
      RECT 0.380 9.620 1.050 9.780 ;
      RECT 0.745 9.960 0.955 11.480 ;
      RECT 0.890 9.180 1.050 9.780 ;
      RECT 1.230 9.620 2.010 9.780 ;
      RECT 1.420 0.000 1.580 9.440 ;
      RECT 1.420 11.660 1.580 13.950 ;
      RECT 1.540 10.370 1.750 11.070 ;
      RECT 1.930 9.180 2.090 11.920 ;
      RECT 2.415 2.350 2.625 2.640 ;
      RECT 2.440 2.350 2.600 9.420 ;
      RECT 2.710 9.620 2.870 11.920 ;
      RECT 2.710 9.620 3.380 9.780 ;
      RECT 2.860 13.300 3.070 13.730 ;
      RECT 3.220 3.480 3.380 9.780 ;
      RECT 3.250 11.660 3.410 13.950 ;
      RECT 3.515 10.370 3.725 11.070 ;
      RECT 3.905 10.780 4.115 11.070 ;
      RECT 3.930 3.480 4.090 13.120 ;
      RECT 4.080 13.300 4.290 13.730 ;
      RECT 4.470 11.660 4.630 13.950 ;
      RECT 4.555 2.350 4.765 2.640 ;
      RECT 4.580 0.680 4.740 2.640 ;
      RECT 4.810 13.370 5.020 13.660 ;
      RECT 4.835 2.820 4.995 13.515 ;
      RECT 5.090 0.000 5.250 2.640 ;
      RECT 5.200 11.660 5.360 13.950 ;
      RECT 5.540 13.300 5.750 13.730 ;
      RECT 5.715 10.370 5.925 10.660 ;
      RECT 5.740 3.480 5.900 13.120 ;
      RECT 6.105 10.370 6.315 11.070 ;
      RECT 6.420 11.660 6.580 13.950 ;
      RECT 6.450 3.480 6.610 9.780 ;
      RECT 6.450 9.620 7.120 9.780 ;
      RECT 6.760 13.300 6.970 13.730 ;
      RECT 6.960 9.620 7.120 11.920 ;
      RECT 7.205 2.350 7.415 2.640 ;
      RECT 7.230 2.350 7.390 9.420 ;
      RECT 7.740 9.180 7.900 11.920 ;
      RECT 7.820 9.620 8.600 9.780 ;
      RECT 8.080 10.370 8.290 11.070 ;
      RECT 8.250 0.000 8.410 9.440 ;
      RECT 8.250 11.660 8.410 13.950 ;
      RECT 8.780 9.180 8.940 9.780 ;
      RECT 8.780 9.620 9.450 9.780 ;
      RECT 8.875 9.960 9.085 11.480 ;
      RECT 9.265 9.960 9.475 10.250 ;
      RECT 9.290 0.000 9.450 9.440 ;
      RECT 9.290 9.620 9.450 11.920 ;
    LAYER Metal2 ;
      RECT 0.315 11.235 9.125 11.435 ;
      RECT 1.500 10.825 6.355 11.025 ;
      RECT 2.375 2.395 7.455 2.595 ;
      RECT 3.475 10.415 8.330 10.615 ;
  END
END sense_latch

END LIBRARY
