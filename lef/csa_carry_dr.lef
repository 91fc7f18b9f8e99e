# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csa_carry_dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csa_carry_dr 0 0 ;
  SIZE 13.920 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.670 1.570 4.930 1.730 ;
        RECT 4.720 1.730 4.880 2.180 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.030 1.570 8.290 1.730 ;
        RECT 8.080 1.730 8.240 2.180 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.230 1.570 3.490 1.730 ;
        RECT 3.280 1.730 3.440 2.180 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.950 1.570 10.210 1.730 ;
        RECT 10.000 1.730 10.160 2.180 ;
    END
  END B_F
  PIN C_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.270 1.570 2.530 1.730 ;
        RECT 2.320 1.730 2.480 2.180 ;
    END
  END C_T
  PIN C_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.390 1.570 11.650 1.730 ;
        RECT 11.440 1.730 11.600 2.180 ;
    END
  END C_F
  PIN PE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4160 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.590 1.570 6.850 1.730 ;
        RECT 6.640 1.730 6.800 2.180 ;
    END
  END PE
  PIN CO_T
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
  END CO_T
  PIN CO_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.510 0.615 13.670 0.665 ;
        RECT 13.460 0.665 13.720 0.825 ;
        RECT 13.510 0.825 13.670 2.080 ;
        RECT 12.630 1.570 12.890 1.600 ;
        RECT 12.630 1.600 13.510 1.760 ;
        RECT 13.460 2.080 13.720 2.240 ;
        RECT 13.510 2.240 13.670 2.420 ;
        RECT 13.460 2.420 13.720 2.580 ;
        RECT 13.510 2.580 13.670 2.630 ;
    END
  END CO_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 2.370 0.845 2.420 ;
        RECT 2.345 2.370 2.505 2.810 ;
        RECT 3.295 2.370 3.455 2.810 ;
        RECT 4.890 2.370 5.050 2.810 ;
        RECT 8.250 2.370 8.410 2.810 ;
        RECT 10.000 2.370 10.160 2.810 ;
        RECT 13.000 2.370 13.160 2.420 ;
        RECT 0.635 2.420 0.895 2.580 ;
        RECT 12.950 2.420 13.210 2.580 ;
        RECT 0.685 2.580 0.845 2.810 ;
        RECT 13.000 2.580 13.160 2.810 ;
        RECT 0.000 2.810 13.920 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 13.920 0.130 ;
        RECT 0.685 0.130 0.845 0.665 ;
        RECT 6.830 0.130 7.120 0.510 ;
        RECT 13.000 0.130 13.160 0.665 ;
        RECT 0.635 0.665 0.895 0.825 ;
        RECT 12.950 0.665 13.210 0.825 ;
        RECT 0.685 0.825 0.845 0.875 ;
        RECT 13.000 0.825 13.160 0.875 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.535 0.770 10.255 0.930 ;
      RECT 10.255 0.770 10.415 1.110 ;
      RECT 3.535 0.930 3.695 1.110 ;
      RECT 6.150 0.930 6.310 1.110 ;
      RECT 7.405 0.930 7.565 1.110 ;
      RECT 1.120 1.010 1.550 1.220 ;
      RECT 12.295 1.010 12.725 1.220 ;
      RECT 1.750 1.110 2.080 1.390 ;
      RECT 2.645 1.110 2.975 1.390 ;
      RECT 3.450 1.110 3.780 1.390 ;
      RECT 3.960 1.110 4.290 1.390 ;
      RECT 5.045 1.110 5.375 1.390 ;
      RECT 5.555 1.110 5.885 1.390 ;
      RECT 6.065 1.110 6.395 1.390 ;
      RECT 6.810 1.110 7.140 1.390 ;
      RECT 7.320 1.110 7.650 1.390 ;
      RECT 8.405 1.110 8.735 1.390 ;
      RECT 8.915 1.110 9.245 1.390 ;
      RECT 9.425 1.110 9.755 1.390 ;
      RECT 10.170 1.110 10.500 1.390 ;
      RECT 10.680 1.110 11.010 1.390 ;
      RECT 11.765 1.110 12.095 1.390 ;
      RECT 1.745 2.360 2.085 2.630 ;
      RECT 3.755 2.360 4.270 2.630 ;
      RECT 5.350 2.360 5.865 2.630 ;
      RECT 8.710 2.360 9.225 2.630 ;
      RECT 9.410 2.360 9.750 2.630 ;
      RECT 10.475 2.360 10.990 2.630 ;
      RECT 1.120 2.395 1.550 2.605 ;
      RECT 12.295 2.395 12.725 2.605 ;
    LAYER Metal2 ;
      RECT 6.875 0.260 7.075 1.390 ;
      RECT 1.305 0.275 1.505 2.645 ;
      RECT 1.815 0.275 2.015 2.645 ;
      RECT 5.110 0.275 5.310 1.390 ;
      RECT 8.470 0.275 8.670 1.390 ;
      RECT 10.745 0.275 10.945 2.645 ;
      RECT 2.710 0.695 2.910 1.415 ;
      RECT 5.620 0.695 5.820 2.645 ;
      RECT 8.980 0.695 9.180 2.645 ;
      RECT 11.830 0.695 12.030 1.415 ;
      RECT 12.340 0.695 12.540 2.645 ;
      RECT 4.025 1.100 4.225 2.645 ;
      RECT 9.490 1.100 9.690 2.645 ;
    LAYER Metal3 ;
      RECT 1.260 0.320 5.355 0.520 ;
      RECT 8.425 0.320 10.990 0.520 ;
      RECT 2.665 0.740 5.865 0.940 ;
      RECT 8.935 0.740 12.585 0.940 ;
  END
END csa_carry_dr

END LIBRARY
