# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csa_bit_dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csa_bit_dr 0 0 ;
  SIZE 23.520 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN X_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.630 1.570 5.890 1.730 ;
        RECT 5.680 1.730 5.840 2.180 ;
    END
  END X_T
  PIN X_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.670 1.570 16.930 1.730 ;
        RECT 16.720 1.730 16.880 2.180 ;
    END
  END X_F
  PIN Y_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.190 1.570 4.450 1.730 ;
        RECT 4.240 1.730 4.400 2.180 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.110 1.570 18.370 1.730 ;
        RECT 18.160 1.730 18.320 2.180 ;
    END
  END Y_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.355 1.570 8.925 1.730 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.675 1.570 13.245 1.730 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.070 1.570 7.330 1.730 ;
        RECT 10.705 1.570 10.965 1.730 ;
        RECT 7.120 1.730 7.280 2.020 ;
        RECT 10.755 1.730 10.915 2.180 ;
        RECT 7.120 2.020 10.755 2.180 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.390 1.570 11.650 1.730 ;
        RECT 15.025 1.570 15.285 1.730 ;
        RECT 11.440 1.730 11.600 2.020 ;
        RECT 15.075 1.730 15.235 2.180 ;
        RECT 11.440 2.020 15.075 2.180 ;
    END
  END B_F
  PIN PE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7020 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 19.550 1.570 19.810 1.730 ;
        RECT 19.600 1.730 19.760 2.180 ;
    END
  END PE
  PIN S_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.615 0.335 0.665 ;
        RECT 0.125 0.665 0.385 0.825 ;
        RECT 0.175 0.825 0.335 1.600 ;
        RECT 0.955 1.570 1.215 1.760 ;
        RECT 0.175 1.600 0.335 2.080 ;
        RECT 0.335 1.600 0.955 1.760 ;
        RECT 0.125 2.080 0.385 2.240 ;
        RECT 0.175 2.240 0.335 2.420 ;
        RECT 0.125 2.420 0.385 2.580 ;
        RECT 0.175 2.580 0.335 2.630 ;
    END
  END S_T
  PIN S_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 21.515 0.615 21.675 0.665 ;
        RECT 21.465 0.665 21.725 0.825 ;
        RECT 21.515 0.825 21.675 2.080 ;
        RECT 20.635 1.570 20.895 1.600 ;
        RECT 20.635 1.600 21.515 1.760 ;
        RECT 21.465 2.080 21.725 2.240 ;
        RECT 21.515 2.240 21.675 2.420 ;
        RECT 21.465 2.420 21.725 2.580 ;
        RECT 21.515 2.580 21.675 2.630 ;
    END
  END S_F
  PIN CO_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.835 0.615 1.995 0.665 ;
        RECT 1.785 0.665 2.045 0.825 ;
        RECT 1.835 0.825 1.995 1.600 ;
        RECT 2.615 1.570 2.875 1.760 ;
        RECT 1.835 1.600 1.995 2.080 ;
        RECT 1.995 1.600 2.615 1.760 ;
        RECT 1.785 2.080 2.045 2.240 ;
        RECT 1.835 2.240 1.995 2.420 ;
        RECT 1.785 2.420 2.045 2.580 ;
        RECT 1.835 2.580 1.995 2.630 ;
    END
  END CO_T
  PIN CO_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.175 0.615 23.335 0.665 ;
        RECT 23.125 0.665 23.385 0.825 ;
        RECT 23.175 0.825 23.335 2.080 ;
        RECT 22.295 1.570 22.555 1.600 ;
        RECT 22.295 1.600 23.175 1.760 ;
        RECT 23.125 2.080 23.385 2.240 ;
        RECT 23.175 2.240 23.335 2.420 ;
        RECT 23.125 2.420 23.385 2.580 ;
        RECT 23.175 2.580 23.335 2.630 ;
    END
  END CO_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 2.370 0.845 2.420 ;
        RECT 2.345 2.370 2.505 2.420 ;
        RECT 4.010 2.370 4.170 2.810 ;
        RECT 5.640 2.370 5.800 2.810 ;
        RECT 6.150 2.370 6.310 2.810 ;
        RECT 7.290 2.370 7.450 2.810 ;
        RECT 8.730 2.370 8.890 2.810 ;
        RECT 10.470 2.370 10.630 2.810 ;
        RECT 12.270 2.370 12.430 2.810 ;
        RECT 13.050 2.370 13.210 2.810 ;
        RECT 14.220 2.370 14.380 2.810 ;
        RECT 16.350 2.370 16.510 2.810 ;
        RECT 18.060 2.370 18.220 2.810 ;
        RECT 21.005 2.370 21.165 2.420 ;
        RECT 22.665 2.370 22.825 2.420 ;
        RECT 0.635 2.420 0.895 2.580 ;
        RECT 2.295 2.420 2.555 2.580 ;
        RECT 20.955 2.420 21.215 2.580 ;
        RECT 22.615 2.420 22.875 2.580 ;
        RECT 0.685 2.580 0.845 2.810 ;
        RECT 2.345 2.580 2.505 2.810 ;
        RECT 21.005 2.580 21.165 2.810 ;
        RECT 22.665 2.580 22.825 2.810 ;
        RECT 0.000 2.810 23.520 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 23.520 0.130 ;
        RECT 0.685 0.130 0.845 0.665 ;
        RECT 2.345 0.130 2.505 0.665 ;
        RECT 19.770 0.130 20.100 0.590 ;
        RECT 21.005 0.130 21.165 0.665 ;
        RECT 22.665 0.130 22.825 0.665 ;
        RECT 0.635 0.665 0.895 0.825 ;
        RECT 2.295 0.665 2.555 0.825 ;
        RECT 20.955 0.665 21.215 0.825 ;
        RECT 22.615 0.665 22.875 0.825 ;
        RECT 0.685 0.825 0.845 0.875 ;
        RECT 2.345 0.825 2.505 0.875 ;
        RECT 21.005 0.825 21.165 0.875 ;
        RECT 22.665 0.825 22.825 0.875 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.410 0.310 3.740 0.590 ;
      RECT 4.565 0.310 4.895 0.590 ;
      RECT 6.005 0.310 6.335 0.590 ;
      RECT 7.445 0.310 7.775 0.590 ;
      RECT 8.885 0.310 9.215 0.590 ;
      RECT 9.395 0.310 9.725 0.590 ;
      RECT 9.905 0.310 10.235 0.590 ;
      RECT 10.925 0.310 11.255 0.590 ;
      RECT 11.765 0.310 12.095 0.590 ;
      RECT 13.205 0.310 13.535 0.590 ;
      RECT 13.715 0.310 14.045 0.590 ;
      RECT 14.225 0.310 14.555 0.590 ;
      RECT 15.245 0.310 15.575 0.590 ;
      RECT 15.755 0.310 16.085 0.590 ;
      RECT 17.045 0.310 17.375 0.590 ;
      RECT 18.995 0.310 19.325 0.590 ;
      RECT 3.495 0.590 3.655 0.770 ;
      RECT 15.840 0.590 16.000 0.770 ;
      RECT 19.080 0.590 19.240 1.110 ;
      RECT 3.495 0.770 19.080 0.930 ;
      RECT 9.480 0.930 9.640 1.110 ;
      RECT 11.010 0.930 11.170 1.110 ;
      RECT 13.800 0.930 13.960 1.110 ;
      RECT 1.120 1.010 1.550 1.220 ;
      RECT 2.780 1.010 3.210 1.220 ;
      RECT 20.300 1.010 20.730 1.220 ;
      RECT 21.960 1.010 22.390 1.220 ;
      RECT 3.410 1.110 3.740 1.390 ;
      RECT 5.075 1.110 5.405 1.390 ;
      RECT 6.515 1.110 6.845 1.390 ;
      RECT 7.955 1.110 8.285 1.390 ;
      RECT 9.395 1.110 9.725 1.390 ;
      RECT 10.415 1.110 10.745 1.390 ;
      RECT 10.925 1.110 11.255 1.390 ;
      RECT 12.275 1.110 12.605 1.390 ;
      RECT 13.715 1.110 14.045 1.390 ;
      RECT 14.735 1.110 15.065 1.390 ;
      RECT 15.755 1.110 16.085 1.390 ;
      RECT 17.555 1.110 17.885 1.390 ;
      RECT 18.485 1.110 18.815 1.390 ;
      RECT 18.995 1.110 19.325 1.390 ;
      RECT 19.770 1.110 20.100 1.390 ;
      RECT 3.405 2.360 3.745 2.630 ;
      RECT 4.480 2.360 4.875 2.630 ;
      RECT 5.060 2.360 5.400 2.630 ;
      RECT 6.530 2.360 6.870 2.630 ;
      RECT 7.750 2.360 8.265 2.630 ;
      RECT 9.190 2.360 9.705 2.630 ;
      RECT 9.890 2.360 10.230 2.630 ;
      RECT 10.910 2.360 11.250 2.630 ;
      RECT 11.710 2.360 12.075 2.630 ;
      RECT 13.510 2.360 14.025 2.630 ;
      RECT 14.680 2.360 15.045 2.630 ;
      RECT 15.230 2.360 15.570 2.630 ;
      RECT 17.350 2.360 17.865 2.630 ;
      RECT 18.480 2.360 18.820 2.630 ;
      RECT 1.120 2.395 1.550 2.605 ;
      RECT 2.780 2.395 3.210 2.605 ;
      RECT 20.300 2.395 20.730 2.605 ;
      RECT 21.960 2.395 22.390 2.605 ;
    LAYER Metal2 ;
      RECT 1.305 0.275 1.505 2.645 ;
      RECT 8.950 0.275 9.150 0.995 ;
      RECT 13.780 0.275 13.980 2.645 ;
      RECT 15.820 0.275 16.020 1.390 ;
      RECT 18.550 0.275 18.750 2.645 ;
      RECT 22.005 0.275 22.205 2.645 ;
      RECT 4.630 0.310 4.830 2.645 ;
      RECT 6.070 0.310 6.270 1.825 ;
      RECT 7.510 0.310 7.710 1.030 ;
      RECT 9.460 0.310 9.660 2.645 ;
      RECT 9.970 0.310 10.170 2.665 ;
      RECT 10.990 0.310 11.190 2.645 ;
      RECT 11.830 0.310 12.030 2.645 ;
      RECT 13.270 0.310 13.470 2.245 ;
      RECT 14.290 0.310 14.490 2.665 ;
      RECT 15.310 0.310 15.510 2.645 ;
      RECT 17.110 0.310 17.310 1.405 ;
      RECT 19.835 0.310 20.035 1.390 ;
      RECT 2.965 0.695 3.165 2.645 ;
      RECT 6.580 0.695 6.780 2.645 ;
      RECT 12.340 0.695 12.540 1.415 ;
      RECT 17.620 0.695 17.820 2.645 ;
      RECT 20.345 0.970 20.545 2.645 ;
      RECT 3.475 1.100 3.675 2.645 ;
      RECT 5.140 1.100 5.340 2.645 ;
      RECT 8.020 1.100 8.220 2.645 ;
      RECT 10.480 1.100 10.680 1.820 ;
      RECT 14.800 1.100 15.000 2.645 ;
    LAYER Metal3 ;
      RECT 1.260 0.320 14.025 0.520 ;
      RECT 15.775 0.320 22.250 0.520 ;
      RECT 2.920 0.740 6.825 0.940 ;
      RECT 7.465 0.740 12.075 0.940 ;
      RECT 12.295 0.740 17.865 0.940 ;
      RECT 3.430 1.160 10.725 1.360 ;
      RECT 10.945 1.160 17.355 1.360 ;
      RECT 6.025 1.580 15.555 1.780 ;
      RECT 9.415 2.000 20.590 2.200 ;
      RECT 9.925 2.420 14.535 2.620 ;
  END
END csa_bit_dr

END LIBRARY
