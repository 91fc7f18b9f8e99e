# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csa_bit_dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csa_bit_dr 0 0 ;
  SIZE 17.760 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN P_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.310 1.570 13.570 1.730 ;
        RECT 13.360 1.730 13.520 2.180 ;
    END
  END P_T
  PIN P_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.435 1.570 7.005 1.730 ;
    END
  END P_F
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
        RECT 3.075 1.570 3.645 1.730 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.430 1.570 10.690 1.730 ;
        RECT 12.115 1.570 12.375 1.730 ;
        RECT 10.480 1.730 10.640 2.020 ;
        RECT 12.165 1.730 12.325 2.180 ;
        RECT 10.480 2.020 12.165 2.180 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.995 1.570 5.565 1.730 ;
    END
  END B_F
  PIN PE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4160 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.750 1.570 15.010 1.730 ;
        RECT 14.800 1.730 14.960 2.180 ;
    END
  END PE
  PIN S_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.305 0.735 0.595 0.945 ;
        RECT 0.595 0.760 1.360 0.920 ;
    END
  END S_T
  PIN S_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.325 1.575 1.615 1.785 ;
        RECT 0.560 1.600 1.325 1.760 ;
    END
  END S_F
  PIN CO_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.145 0.735 16.435 0.945 ;
        RECT 16.435 0.760 17.200 0.920 ;
    END
  END CO_T
  PIN CO_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.165 1.575 17.455 1.785 ;
        RECT 16.400 1.600 17.165 1.760 ;
    END
  END CO_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 2.370 1.040 2.420 ;
        RECT 1.900 2.370 2.060 2.810 ;
        RECT 2.940 2.370 3.100 2.810 ;
        RECT 4.620 2.370 4.780 2.810 ;
        RECT 11.220 2.370 11.380 2.810 ;
        RECT 16.720 2.370 16.880 2.420 ;
        RECT 0.830 2.420 1.090 2.580 ;
        RECT 16.670 2.420 16.930 2.580 ;
        RECT 0.880 2.580 1.040 2.810 ;
        RECT 16.720 2.580 16.880 2.810 ;
        RECT 0.000 2.810 17.760 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 17.760 0.130 ;
        RECT 14.970 0.130 15.300 0.590 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.815 0.310 2.145 0.590 ;
      RECT 4.115 0.310 4.445 0.590 ;
      RECT 6.035 0.310 6.365 0.590 ;
      RECT 6.965 0.310 7.295 0.590 ;
      RECT 7.985 0.310 8.315 0.590 ;
      RECT 9.395 0.310 9.725 0.590 ;
      RECT 10.805 0.310 11.135 0.590 ;
      RECT 12.335 0.310 12.665 0.590 ;
      RECT 13.685 0.310 14.015 0.590 ;
      RECT 14.195 0.310 14.525 0.590 ;
      RECT 15.480 0.310 15.810 0.590 ;
      RECT 4.200 0.590 4.360 0.770 ;
      RECT 8.070 0.590 8.230 0.770 ;
      RECT 10.890 0.590 11.050 0.770 ;
      RECT 14.280 0.590 14.440 0.770 ;
      RECT 15.565 0.590 15.725 1.110 ;
      RECT 4.200 0.770 15.565 0.930 ;
      RECT 6.120 0.930 6.280 1.110 ;
      RECT 14.280 0.930 14.440 1.110 ;
      RECT 2.325 1.110 2.655 1.390 ;
      RECT 3.605 1.110 3.935 1.390 ;
      RECT 4.115 1.110 4.445 1.390 ;
      RECT 4.625 1.110 4.955 1.390 ;
      RECT 5.525 1.110 5.855 1.390 ;
      RECT 6.035 1.110 6.365 1.390 ;
      RECT 7.475 1.110 7.805 1.390 ;
      RECT 7.985 1.110 8.315 1.390 ;
      RECT 8.885 1.110 9.215 1.390 ;
      RECT 9.905 1.110 10.235 1.390 ;
      RECT 10.805 1.110 11.135 1.390 ;
      RECT 11.315 1.110 11.645 1.390 ;
      RECT 11.825 1.110 12.155 1.390 ;
      RECT 12.845 1.110 13.175 1.390 ;
      RECT 14.195 1.110 14.525 1.390 ;
      RECT 14.970 1.110 15.300 1.390 ;
      RECT 15.480 1.110 15.810 1.390 ;
      RECT 1.835 1.970 7.275 2.180 ;
      RECT 7.495 1.970 10.215 2.180 ;
      RECT 2.320 2.360 2.660 2.630 ;
      RECT 3.400 2.360 4.425 2.630 ;
      RECT 5.080 2.360 6.345 2.630 ;
      RECT 11.680 2.360 12.645 2.630 ;
      RECT 0.255 2.395 0.645 2.630 ;
      RECT 1.275 2.395 1.665 2.630 ;
      RECT 16.095 2.395 16.485 2.630 ;
      RECT 17.115 2.395 17.505 2.630 ;
    LAYER Metal2 ;
      RECT 0.350 0.275 0.550 2.645 ;
      RECT 2.390 0.275 2.590 2.645 ;
      RECT 11.380 0.275 11.580 1.390 ;
      RECT 12.400 0.275 12.600 2.645 ;
      RECT 17.210 0.275 17.410 2.645 ;
      RECT 1.880 0.310 2.080 2.220 ;
      RECT 6.100 0.310 6.300 2.645 ;
      RECT 7.030 0.310 7.230 2.220 ;
      RECT 9.460 0.310 9.660 2.665 ;
      RECT 13.750 0.310 13.950 2.665 ;
      RECT 15.035 0.310 15.235 1.390 ;
      RECT 5.590 0.695 5.790 1.415 ;
      RECT 12.910 0.695 13.110 1.415 ;
      RECT 16.190 0.695 16.390 2.645 ;
      RECT 3.670 1.100 3.870 1.820 ;
      RECT 4.180 1.100 4.380 2.665 ;
      RECT 4.690 1.100 4.890 2.245 ;
      RECT 7.540 1.100 7.740 2.220 ;
      RECT 8.050 1.100 8.250 1.820 ;
      RECT 8.950 1.100 9.150 2.665 ;
      RECT 9.970 1.100 10.170 2.220 ;
      RECT 10.870 1.100 11.070 2.245 ;
      RECT 11.890 1.100 12.090 1.820 ;
      RECT 1.370 1.535 1.570 2.665 ;
    LAYER Metal3 ;
      RECT 0.305 0.320 11.625 0.520 ;
      RECT 12.355 0.320 17.455 0.520 ;
      RECT 5.545 0.740 13.155 0.940 ;
      RECT 3.625 1.160 12.135 1.360 ;
      RECT 6.055 1.580 16.435 1.780 ;
      RECT 4.645 2.000 11.115 2.200 ;
      RECT 1.325 2.420 9.195 2.620 ;
      RECT 9.415 2.420 13.995 2.620 ;
  END
END csa_bit_dr

END LIBRARY
