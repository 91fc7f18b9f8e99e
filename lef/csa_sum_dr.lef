# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csa_sum_dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csa_sum_dr 0 0 ;
  SIZE 11.520 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.120 1.345 4.380 1.505 ;
        RECT 4.170 1.505 4.330 1.845 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.610 1.345 4.870 1.505 ;
        RECT 5.560 1.345 5.820 1.505 ;
        RECT 4.660 1.505 4.820 1.685 ;
        RECT 5.610 1.505 5.770 1.845 ;
        RECT 4.660 1.685 5.610 1.845 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.560 1.345 6.820 1.505 ;
        RECT 6.610 1.505 6.770 1.845 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.070 1.345 7.330 1.505 ;
        RECT 8.090 1.345 8.350 1.505 ;
        RECT 7.120 1.505 7.280 1.685 ;
        RECT 8.140 1.505 8.300 1.845 ;
        RECT 7.120 1.685 8.140 1.845 ;
    END
  END B_F
  PIN C_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.060 1.345 9.320 1.505 ;
        RECT 9.110 1.505 9.270 1.845 ;
    END
  END C_T
  PIN C_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.540 1.345 9.800 1.505 ;
        RECT 9.590 1.505 9.750 1.845 ;
    END
  END C_F
  PIN PE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.840 1.345 11.100 1.505 ;
        RECT 10.890 1.505 11.050 1.845 ;
    END
  END PE
  PIN S_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.410 0.880 1.570 2.625 ;
        RECT 0.550 1.295 0.710 1.750 ;
        RECT 0.550 1.750 1.410 1.910 ;
    END
  END S_T
  PIN S_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.920 0.880 2.080 1.555 ;
        RECT 1.840 1.180 1.920 1.340 ;
        RECT 1.895 1.555 2.105 1.845 ;
        RECT 1.920 1.845 2.080 2.625 ;
    END
  END S_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.850 2.415 1.110 2.810 ;
        RECT 2.380 2.415 2.640 2.810 ;
        RECT 3.755 2.415 4.015 2.810 ;
        RECT 4.775 2.415 5.035 2.810 ;
        RECT 5.795 2.415 6.055 2.810 ;
        RECT 6.815 2.415 7.075 2.810 ;
        RECT 7.835 2.415 8.095 2.810 ;
        RECT 9.395 2.415 9.655 2.810 ;
        RECT 0.000 2.810 11.520 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 11.520 0.130 ;
        RECT 0.850 0.130 1.110 1.090 ;
        RECT 2.380 0.130 2.640 1.090 ;
        RECT 11.025 0.130 11.285 1.090 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.805 0.310 8.395 0.470 ;
      RECT 8.395 0.310 8.555 0.870 ;
      RECT 9.445 0.310 10.565 0.470 ;
      RECT 10.565 0.310 10.725 1.140 ;
      RECT 3.805 0.470 3.965 1.140 ;
      RECT 5.845 0.470 6.005 1.140 ;
      RECT 6.355 0.470 6.515 0.870 ;
      RECT 9.445 0.470 9.605 1.140 ;
      RECT 4.230 0.870 4.560 1.150 ;
      RECT 4.740 0.870 5.070 1.150 ;
      RECT 5.250 0.870 5.580 1.150 ;
      RECT 6.270 0.870 6.600 1.150 ;
      RECT 6.780 0.870 7.110 1.150 ;
      RECT 7.290 0.870 7.620 1.150 ;
      RECT 7.800 0.870 8.130 1.150 ;
      RECT 8.310 0.870 8.640 1.150 ;
      RECT 8.850 0.870 9.180 1.150 ;
      RECT 9.870 0.870 10.200 1.150 ;
      RECT 0.890 1.270 1.230 1.570 ;
      RECT 2.715 1.270 3.005 1.590 ;
      RECT 2.290 1.295 2.450 2.050 ;
      RECT 5.270 2.025 5.560 2.390 ;
      RECT 6.800 2.025 7.090 2.050 ;
      RECT 8.870 2.025 9.160 2.630 ;
      RECT 2.290 2.050 5.270 2.210 ;
      RECT 6.800 2.050 8.870 2.210 ;
      RECT 3.130 2.210 3.290 2.625 ;
      RECT 6.800 2.210 7.090 2.235 ;
      RECT 0.090 2.390 0.470 2.630 ;
      RECT 4.205 2.390 4.585 2.630 ;
      RECT 5.225 2.390 5.605 2.630 ;
      RECT 6.245 2.390 6.625 2.630 ;
      RECT 7.265 2.390 7.645 2.630 ;
      RECT 8.285 2.390 8.665 2.630 ;
      RECT 9.845 2.390 10.225 2.630 ;
    LAYER Metal2 ;
      RECT 0.180 0.500 4.295 0.700 ;
      RECT 4.295 0.500 4.495 0.910 ;
      RECT 4.805 0.500 7.355 0.700 ;
      RECT 7.355 0.500 7.555 0.910 ;
      RECT 7.865 0.500 9.935 0.700 ;
      RECT 9.935 0.500 10.135 0.910 ;
      RECT 0.180 0.700 0.380 2.640 ;
      RECT 1.020 0.700 1.220 1.570 ;
      RECT 4.805 0.700 5.005 0.910 ;
      RECT 7.865 0.700 8.065 0.910 ;
      RECT 4.250 0.910 4.540 1.110 ;
      RECT 4.760 0.910 5.050 1.110 ;
      RECT 5.270 0.910 5.560 1.110 ;
      RECT 6.290 0.910 6.580 1.110 ;
      RECT 6.800 0.910 7.090 1.110 ;
      RECT 7.310 0.910 7.600 1.110 ;
      RECT 7.820 0.910 8.110 1.110 ;
      RECT 8.330 0.910 8.620 1.110 ;
      RECT 8.870 0.910 9.160 1.110 ;
      RECT 9.890 0.910 10.180 1.110 ;
      RECT 4.295 1.110 4.495 2.640 ;
      RECT 4.805 1.110 5.005 1.155 ;
      RECT 5.315 1.110 5.515 2.640 ;
      RECT 6.335 1.110 6.535 2.640 ;
      RECT 6.845 1.110 7.045 2.275 ;
      RECT 7.355 1.110 7.555 2.640 ;
      RECT 7.865 1.110 8.065 1.155 ;
      RECT 8.375 1.110 8.575 2.640 ;
      RECT 8.915 1.110 9.115 2.640 ;
      RECT 9.935 1.110 10.135 2.640 ;
      RECT 2.760 1.280 2.960 1.800 ;
      RECT 1.900 1.555 2.100 1.600 ;
      RECT 1.900 1.600 2.100 1.845 ;
      RECT 2.100 1.600 2.760 1.800 ;
  END
END csa_sum_dr

END LIBRARY
