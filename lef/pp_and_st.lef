# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pp_and_st
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pp_and_st 0 0 ;
  SIZE 2.400 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN X
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1430 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.430 0.560 2.240 ;
    END
  END X
  PIN Y
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1430 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 1.480 1.520 2.240 ;
        RECT 1.190 1.520 1.360 1.780 ;
    END
  END Y
  PIN P_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 0.310 2.000 2.080 ;
        RECT 1.790 2.080 2.050 2.240 ;
        RECT 1.840 2.240 2.000 2.420 ;
        RECT 1.790 2.420 2.050 2.580 ;
    END
  END P_T
  PIN P_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1443 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 0.470 1.090 ;
        RECT 0.820 0.750 0.980 1.090 ;
        RECT 1.470 1.040 1.630 1.300 ;
        RECT 0.310 1.090 1.470 1.250 ;
        RECT 0.820 1.250 0.980 2.420 ;
        RECT 0.770 2.420 1.030 2.580 ;
    END
  END P_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.260 2.420 0.520 2.580 ;
        RECT 1.280 2.420 1.540 2.580 ;
        RECT 0.310 2.580 0.470 2.810 ;
        RECT 1.330 2.580 1.490 2.810 ;
        RECT 0.000 2.810 2.400 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 2.400 0.130 ;
        RECT 1.330 0.130 1.490 0.570 ;
    END
  END VSS
END pp_and_st

END LIBRARY
