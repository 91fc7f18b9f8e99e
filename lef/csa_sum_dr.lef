# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csa_sum_dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csa_sum_dr 0 0 ;
  SIZE 10.080 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.125 1.600 4.420 1.760 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 1.180 2.895 1.340 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.675 1.600 5.955 1.760 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.165 1.180 5.445 1.340 ;
    END
  END B_F
  PIN C_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.715 1.600 7.300 1.760 ;
    END
  END C_T
  PIN C_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.700 1.180 7.280 1.340 ;
    END
  END C_F
  PIN PE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3757 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.065 1.375 8.325 1.760 ;
    END
  END PE
  PIN S_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.210 0.665 0.470 0.825 ;
        RECT 0.260 0.825 0.420 1.600 ;
        RECT 1.040 1.570 1.300 1.760 ;
        RECT 0.210 1.600 1.040 1.760 ;
        RECT 0.210 1.760 0.470 2.580 ;
    END
  END S_T
  PIN S_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.470 0.665 9.730 0.825 ;
        RECT 9.520 0.825 9.680 1.600 ;
        RECT 8.640 1.570 8.900 1.600 ;
        RECT 8.640 1.600 9.730 1.760 ;
        RECT 9.470 1.760 9.730 2.580 ;
    END
  END S_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.720 2.420 0.980 2.580 ;
        RECT 1.870 2.420 2.130 2.580 ;
        RECT 2.890 2.420 3.150 2.580 ;
        RECT 6.460 2.420 6.720 2.580 ;
        RECT 7.810 2.420 8.070 2.580 ;
        RECT 8.960 2.420 9.220 2.580 ;
        RECT 0.770 2.580 0.930 2.810 ;
        RECT 1.920 2.580 2.080 2.810 ;
        RECT 2.940 2.580 3.100 2.810 ;
        RECT 6.510 2.580 6.670 2.810 ;
        RECT 7.860 2.580 8.020 2.810 ;
        RECT 9.010 2.580 9.170 2.810 ;
        RECT 0.000 2.810 10.080 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 10.080 0.130 ;
        RECT 0.770 0.130 0.930 0.665 ;
        RECT 8.370 0.130 8.530 0.665 ;
        RECT 9.010 0.130 9.170 0.665 ;
        RECT 0.720 0.665 0.980 0.825 ;
        RECT 8.320 0.665 8.580 0.825 ;
        RECT 8.960 0.665 9.220 0.825 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.360 0.340 3.400 0.500 ;
      RECT 3.400 0.340 3.660 0.695 ;
      RECT 3.910 0.340 5.950 0.500 ;
      RECT 5.950 0.340 6.210 0.695 ;
      RECT 6.460 0.340 7.810 0.500 ;
      RECT 7.810 0.340 8.070 0.825 ;
      RECT 1.360 0.500 1.620 0.915 ;
      RECT 3.910 0.500 4.170 0.915 ;
      RECT 6.460 0.500 6.720 0.915 ;
      RECT 4.385 0.680 4.715 0.975 ;
      RECT 4.895 0.680 5.225 0.975 ;
      RECT 6.935 0.680 7.265 0.975 ;
      RECT 1.835 0.695 2.165 0.975 ;
      RECT 2.345 0.695 2.675 0.975 ;
      RECT 2.855 0.695 3.185 0.975 ;
      RECT 3.365 0.695 3.695 0.975 ;
      RECT 5.405 0.695 5.735 0.975 ;
      RECT 5.915 0.695 6.245 0.975 ;
      RECT 0.600 1.010 1.030 1.220 ;
      RECT 7.525 1.035 7.685 2.010 ;
      RECT 7.685 1.035 9.340 1.195 ;
      RECT 2.875 1.985 3.165 2.010 ;
      RECT 2.875 2.010 8.370 2.170 ;
      RECT 8.370 2.010 8.530 2.420 ;
      RECT 2.875 2.170 3.165 2.195 ;
      RECT 1.325 2.350 1.655 2.630 ;
      RECT 2.345 2.350 2.675 2.630 ;
      RECT 3.365 2.350 3.695 2.420 ;
      RECT 5.915 2.350 6.245 2.630 ;
      RECT 6.970 2.350 7.300 2.630 ;
      RECT 5.425 2.395 5.715 2.605 ;
      RECT 3.365 2.420 5.425 2.580 ;
      RECT 8.320 2.420 8.580 2.580 ;
      RECT 3.365 2.580 3.695 2.630 ;
    LAYER Metal2 ;
      RECT 2.410 0.105 4.450 0.305 ;
      RECT 4.450 0.105 4.650 0.685 ;
      RECT 4.960 0.105 7.780 0.305 ;
      RECT 2.410 0.305 2.610 2.645 ;
      RECT 4.960 0.305 5.160 0.685 ;
      RECT 7.000 0.305 7.200 0.685 ;
      RECT 7.580 0.305 7.780 2.400 ;
      RECT 0.645 0.685 2.000 0.885 ;
      RECT 4.405 0.685 4.695 0.885 ;
      RECT 4.915 0.685 5.205 0.885 ;
      RECT 6.955 0.685 7.245 0.885 ;
      RECT 2.000 0.690 2.100 0.885 ;
      RECT 2.920 0.690 3.120 2.235 ;
      RECT 3.430 0.690 3.630 2.645 ;
      RECT 5.470 0.690 5.670 2.645 ;
      RECT 5.980 0.690 6.180 2.645 ;
      RECT 0.645 0.885 0.845 1.260 ;
      RECT 1.900 0.885 2.100 2.645 ;
      RECT 1.390 2.355 1.590 2.400 ;
      RECT 7.035 2.355 7.235 2.400 ;
      RECT 1.390 2.400 1.900 2.600 ;
      RECT 7.035 2.400 7.235 2.645 ;
      RECT 7.235 2.400 7.780 2.600 ;
      RECT 1.390 2.600 1.590 2.645 ;
  END
END csa_sum_dr

END LIBRARY
