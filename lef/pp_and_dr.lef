# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pp_and_dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pp_and_dr 0 0 ;
  SIZE 4.800 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN X_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.020 2.000 1.340 ;
    END
  END X_T
  PIN X_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.355 1.020 2.515 1.590 ;
    END
  END X_F
  PIN Y_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.765 1.595 2.085 1.885 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.035 1.020 3.465 1.340 ;
    END
  END Y_F
  PIN PE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1820 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.645 1.020 3.920 1.350 ;
    END
  END PE
  PIN P_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.350 0.335 1.180 ;
        RECT 0.855 1.020 1.015 1.340 ;
        RECT 0.175 1.180 0.855 1.340 ;
        RECT 0.175 1.340 0.335 2.630 ;
    END
  END P_T
  PIN P_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.325 0.350 4.485 2.420 ;
        RECT 4.320 0.400 4.325 1.340 ;
        RECT 4.260 2.420 4.550 2.630 ;
    END
  END P_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 2.370 0.845 2.810 ;
        RECT 1.835 2.370 1.995 2.810 ;
        RECT 3.765 2.370 3.925 2.810 ;
        RECT 0.000 2.810 4.800 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 4.800 0.130 ;
        RECT 0.685 0.130 0.845 0.610 ;
        RECT 3.765 0.130 3.925 0.610 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.185 0.310 3.205 0.470 ;
      RECT 3.205 0.310 3.365 0.610 ;
      RECT 2.185 0.470 2.345 0.610 ;
      RECT 1.195 0.650 1.355 1.660 ;
      RECT 2.695 0.650 2.855 1.660 ;
      RECT 0.515 1.610 0.675 1.660 ;
      RECT 3.985 1.610 4.145 1.870 ;
      RECT 0.515 1.660 1.325 1.820 ;
      RECT 1.325 1.660 1.485 2.630 ;
      RECT 2.695 1.660 3.985 1.820 ;
      RECT 0.515 1.820 0.675 1.870 ;
      RECT 2.695 1.820 2.855 2.240 ;
      RECT 2.305 2.200 2.465 2.420 ;
      RECT 2.240 2.420 2.530 2.630 ;
    LAYER Metal2 ;
      RECT 2.240 2.425 4.550 2.625 ;
  END
END pp_and_dr

END LIBRARY
