# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pp_and_dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pp_and_dr 0 0 ;
  SIZE 9.120 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN X_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.270 1.570 2.530 1.730 ;
        RECT 2.320 1.730 2.480 2.180 ;
    END
  END X_T
  PIN X_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.590 1.570 6.850 1.730 ;
        RECT 6.640 1.730 6.800 2.180 ;
    END
  END X_F
  PIN Y_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.230 1.570 3.490 1.730 ;
        RECT 3.280 1.730 3.440 2.180 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.630 1.570 5.890 1.730 ;
        RECT 5.680 1.730 5.840 2.180 ;
    END
  END Y_F
  PIN PE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2990 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.190 1.570 4.450 1.730 ;
        RECT 4.240 1.730 4.400 2.180 ;
    END
  END PE
  PIN P_T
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
  END P_T
  PIN P_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.555 0.615 8.715 0.665 ;
        RECT 8.505 0.665 8.765 0.825 ;
        RECT 8.555 0.825 8.715 2.080 ;
        RECT 7.675 1.570 7.935 1.600 ;
        RECT 7.675 1.600 8.555 1.760 ;
        RECT 8.505 2.080 8.765 2.240 ;
        RECT 8.555 2.240 8.715 2.420 ;
        RECT 8.505 2.420 8.765 2.580 ;
        RECT 8.555 2.580 8.715 2.630 ;
    END
  END P_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 2.370 0.845 2.420 ;
        RECT 2.345 2.370 2.505 2.810 ;
        RECT 3.370 2.370 3.530 2.810 ;
        RECT 5.340 2.370 5.500 2.810 ;
        RECT 8.045 2.370 8.205 2.420 ;
        RECT 0.635 2.420 0.895 2.580 ;
        RECT 7.995 2.420 8.255 2.580 ;
        RECT 0.685 2.580 0.845 2.810 ;
        RECT 8.045 2.580 8.205 2.810 ;
        RECT 0.000 2.810 9.120 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 9.120 0.130 ;
        RECT 0.685 0.130 0.845 0.665 ;
        RECT 4.430 0.130 4.720 0.510 ;
        RECT 8.045 0.130 8.205 0.665 ;
        RECT 0.635 0.665 0.895 0.825 ;
        RECT 7.995 0.665 8.255 0.825 ;
        RECT 0.685 0.825 0.845 0.875 ;
        RECT 8.045 0.825 8.205 0.875 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.535 0.770 6.895 0.930 ;
      RECT 6.895 0.770 7.055 1.110 ;
      RECT 3.535 0.930 3.695 1.110 ;
      RECT 5.005 0.930 5.165 1.110 ;
      RECT 1.120 1.010 1.550 1.220 ;
      RECT 7.340 1.010 7.770 1.220 ;
      RECT 1.750 1.110 2.080 1.390 ;
      RECT 2.715 1.110 3.045 1.390 ;
      RECT 3.450 1.110 3.780 1.390 ;
      RECT 4.410 1.110 4.740 1.390 ;
      RECT 4.920 1.110 5.250 1.390 ;
      RECT 6.005 1.110 6.335 1.390 ;
      RECT 6.810 1.110 7.140 1.390 ;
      RECT 1.745 2.360 2.085 2.630 ;
      RECT 2.730 2.360 3.070 2.630 ;
      RECT 5.800 2.360 6.315 2.630 ;
      RECT 1.120 2.395 1.550 2.605 ;
      RECT 7.340 2.395 7.770 2.605 ;
    LAYER Metal2 ;
      RECT 4.475 0.260 4.675 1.390 ;
      RECT 1.305 0.275 1.505 2.645 ;
      RECT 1.815 0.275 2.015 2.645 ;
      RECT 6.070 0.275 6.270 2.645 ;
      RECT 7.385 0.275 7.585 2.645 ;
      RECT 2.780 1.100 2.980 2.645 ;
    LAYER Metal3 ;
      RECT 1.260 0.320 2.060 0.520 ;
      RECT 6.025 0.320 7.630 0.520 ;
  END
END pp_and_dr

END LIBRARY
