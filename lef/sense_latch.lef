# Written by pecan.lef from the drawn cell (python -m pecan build). Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sense_latch
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sense_latch 0 0 ;
  SIZE 20.150 BY 4.480 ;
  SYMMETRY X Y ;
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.185 1.620 20.150 1.820 ;
    END
  END DOUT
  PIN RBL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.765 2.765 3.965 ;
    END
  END RBL
  PIN SAE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.915 0.000 8.115 4.480 ;
    END
  END SAE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.320 20.150 4.480 ;
    END
  END VDD
  PIN VREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.540 0.000 15.740 4.480 ;
    END
  END VREF
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 20.150 0.160 ;
      LAYER Metal3 ;
        RECT 15.130 0.000 15.330 4.480 ;
        RECT 15.950 0.000 16.150 4.480 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.620 0.000 0.780 1.800 ;
      RECT 0.620 3.430 0.780 4.480 ;
      RECT 1.130 0.000 1.290 1.300 ;
      RECT 1.315 2.800 1.615 3.100 ;
      RECT 1.615 0.470 1.825 0.760 ;
      RECT 1.640 0.340 1.800 1.300 ;
      RECT 2.125 0.880 2.335 1.170 ;
      RECT 2.150 0.340 2.310 1.800 ;
      RECT 2.470 3.715 2.770 4.015 ;
      RECT 2.905 0.470 3.115 0.760 ;
      RECT 2.930 0.340 3.090 1.800 ;
      RECT 3.685 0.880 3.895 1.170 ;
      RECT 3.710 0.340 3.870 1.800 ;
      RECT 4.465 0.470 4.675 0.760 ;
      RECT 4.490 0.340 4.650 1.800 ;
      RECT 5.245 0.880 5.455 1.170 ;
      RECT 5.270 0.340 5.430 3.690 ;
      RECT 5.710 2.800 6.010 3.100 ;
      RECT 5.780 3.430 5.940 4.480 ;
      RECT 6.295 1.985 6.505 2.275 ;
      RECT 6.320 0.340 6.480 4.140 ;
      RECT 6.930 2.390 7.230 2.690 ;
      RECT 6.975 0.880 7.185 1.170 ;
      RECT 7.000 0.340 7.160 1.050 ;
      RECT 7.000 3.430 7.160 4.480 ;
      RECT 7.655 1.985 7.865 2.275 ;
      RECT 7.680 0.340 7.840 4.140 ;
      RECT 8.165 2.395 8.375 2.685 ;
      RECT 8.190 0.340 8.350 4.140 ;
      RECT 8.800 1.980 9.100 2.280 ;
      RECT 8.845 0.880 9.055 1.170 ;
      RECT 8.870 0.340 9.030 1.050 ;
      RECT 8.870 3.430 9.030 4.480 ;
      RECT 9.525 2.395 9.735 2.685 ;
      RECT 9.550 0.340 9.710 4.140 ;
      RECT 10.020 2.800 10.320 3.100 ;
      RECT 10.090 3.430 10.250 4.480 ;
      RECT 10.575 0.880 10.785 1.170 ;
      RECT 10.600 0.340 10.760 3.690 ;
      RECT 11.355 0.470 11.565 0.760 ;
      RECT 11.380 0.340 11.540 1.800 ;
      RECT 12.135 0.880 12.345 1.170 ;
      RECT 12.160 0.340 12.320 1.800 ;
      RECT 12.915 0.470 13.125 0.760 ;
      RECT 12.940 0.340 13.100 1.800 ;
      RECT 13.260 3.715 13.560 4.015 ;
      RECT 13.695 0.880 13.905 1.170 ;
      RECT 13.720 0.340 13.880 1.800 ;
      RECT 14.205 0.470 14.415 0.760 ;
      RECT 14.230 0.340 14.390 1.300 ;
      RECT 14.415 2.800 14.715 3.100 ;
      RECT 14.715 0.060 14.925 0.350 ;
      RECT 14.740 0.000 14.900 1.300 ;
      RECT 15.225 2.805 15.435 3.095 ;
      RECT 15.250 0.000 15.410 0.600 ;
      RECT 15.250 0.780 15.410 3.690 ;
      RECT 15.250 0.780 15.920 0.940 ;
      RECT 15.615 1.575 15.825 3.095 ;
      RECT 15.760 0.340 15.920 0.940 ;
      RECT 16.100 0.780 16.880 0.940 ;
      RECT 16.290 0.000 16.450 0.600 ;
      RECT 16.290 3.430 16.450 4.480 ;
      RECT 16.410 1.985 16.620 2.685 ;
      RECT 16.800 0.340 16.960 3.690 ;
      RECT 17.310 0.340 17.470 3.690 ;
      RECT 17.390 0.780 18.170 0.940 ;
      RECT 17.650 1.985 17.860 2.685 ;
      RECT 17.820 0.000 17.980 0.600 ;
      RECT 17.820 3.430 17.980 4.480 ;
      RECT 18.350 0.340 18.510 0.940 ;
      RECT 18.350 0.780 19.020 0.940 ;
      RECT 18.445 1.575 18.655 3.095 ;
      RECT 18.835 1.575 19.045 1.865 ;
      RECT 18.860 0.000 19.020 0.600 ;
      RECT 18.860 0.780 19.020 3.690 ;
      RECT 19.370 0.000 19.530 1.800 ;
      RECT 19.370 3.430 19.530 4.480 ;
    LAYER Metal2 ;
      RECT 1.320 1.620 14.710 1.820 ;
      RECT 1.320 2.850 14.710 3.050 ;
      RECT 1.575 0.515 14.455 0.715 ;
      RECT 2.085 0.925 7.225 1.125 ;
      RECT 6.255 2.030 17.900 2.230 ;
      RECT 6.255 2.440 17.900 2.640 ;
      RECT 8.805 0.925 13.945 1.125 ;
      RECT 13.265 3.765 15.785 3.965 ;
      RECT 14.675 0.105 16.195 0.305 ;
      RECT 15.185 2.850 18.695 3.050 ;
  END
END sense_latch

END LIBRARY
