# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csa_carry_dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csa_carry_dr 0 0 ;
  SIZE 8.640 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.245 1.660 3.685 1.820 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.955 1.660 6.395 1.820 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 1.180 3.920 1.340 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.720 1.180 6.320 1.340 ;
    END
  END B_F
  PIN C_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.665 1.520 2.000 1.820 ;
        RECT 1.840 1.820 2.000 2.180 ;
    END
  END C_T
  PIN C_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.640 1.520 6.975 1.820 ;
        RECT 6.640 1.820 6.800 2.180 ;
    END
  END C_F
  PIN PE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2600 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.240 1.180 4.400 1.600 ;
        RECT 4.035 1.600 4.605 1.760 ;
        RECT 4.240 1.760 4.400 2.180 ;
    END
  END PE
  PIN CO_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.650 0.385 0.810 ;
        RECT 0.175 0.810 0.335 1.600 ;
        RECT 0.985 1.520 1.145 1.780 ;
        RECT 0.175 1.600 0.985 1.760 ;
        RECT 0.175 1.760 0.335 2.080 ;
        RECT 0.125 2.080 0.385 2.240 ;
        RECT 0.175 2.240 0.335 2.420 ;
        RECT 0.125 2.420 0.385 2.580 ;
    END
  END CO_T
  PIN CO_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.255 0.650 8.515 0.810 ;
        RECT 8.305 0.810 8.465 2.080 ;
        RECT 7.495 1.520 7.655 1.600 ;
        RECT 7.495 1.600 8.305 1.760 ;
        RECT 7.495 1.760 7.655 1.780 ;
        RECT 8.255 2.080 8.515 2.240 ;
        RECT 8.305 2.240 8.465 2.420 ;
        RECT 8.255 2.420 8.515 2.580 ;
    END
  END CO_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 2.420 0.895 2.580 ;
        RECT 1.785 2.420 2.045 2.580 ;
        RECT 6.595 2.420 6.855 2.580 ;
        RECT 7.745 2.420 8.005 2.580 ;
        RECT 0.685 2.580 0.845 2.810 ;
        RECT 1.835 2.580 1.995 2.810 ;
        RECT 6.645 2.580 6.805 2.810 ;
        RECT 7.795 2.580 7.955 2.810 ;
        RECT 0.000 2.810 8.640 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 8.640 0.130 ;
        RECT 0.685 0.130 0.845 0.650 ;
        RECT 4.240 0.130 4.400 0.350 ;
        RECT 7.795 0.130 7.955 0.650 ;
        RECT 4.190 0.350 4.450 0.510 ;
        RECT 0.635 0.650 0.895 0.810 ;
        RECT 7.745 0.650 8.005 0.810 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.380 0.310 3.380 0.350 ;
      RECT 5.260 0.310 7.260 0.350 ;
      RECT 1.330 0.350 3.170 0.470 ;
      RECT 3.170 0.350 3.430 0.510 ;
      RECT 5.210 0.350 7.050 0.470 ;
      RECT 7.050 0.350 7.310 0.510 ;
      RECT 1.330 0.470 1.590 0.510 ;
      RECT 5.210 0.470 5.470 0.510 ;
      RECT 1.840 0.650 2.100 0.810 ;
      RECT 2.660 0.650 2.920 0.690 ;
      RECT 3.680 0.650 3.940 0.690 ;
      RECT 4.700 0.650 4.960 0.690 ;
      RECT 5.720 0.650 5.980 0.810 ;
      RECT 6.540 0.650 6.800 0.810 ;
      RECT 2.660 0.690 5.720 0.810 ;
      RECT 1.890 0.810 2.050 1.340 ;
      RECT 2.710 0.810 5.720 0.850 ;
      RECT 5.720 0.810 5.930 0.850 ;
      RECT 6.590 0.810 6.750 1.180 ;
      RECT 0.515 1.130 0.675 1.180 ;
      RECT 7.965 1.130 8.125 1.390 ;
      RECT 0.515 1.180 1.890 1.340 ;
      RECT 6.590 1.180 7.965 1.340 ;
      RECT 0.515 1.340 0.675 1.390 ;
      RECT 1.325 1.340 1.485 2.420 ;
      RECT 7.155 1.340 7.315 2.420 ;
      RECT 1.275 2.420 1.535 2.580 ;
      RECT 7.105 2.420 7.365 2.580 ;
  END
END csa_carry_dr

END LIBRARY
