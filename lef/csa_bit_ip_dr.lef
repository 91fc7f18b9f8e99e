# Written by eddy_rows/lef.py from the cell's GDS and CDL. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO csa_bit_ip_dr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN csa_bit_ip_dr 0 0 ;
  SIZE 19.680 BY 2.940 ;
  SYMMETRY X Y ;
  SITE eddy_site ;
  PIN P_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.230 1.570 15.490 1.730 ;
        RECT 15.280 1.730 15.440 2.180 ;
    END
  END P_T
  PIN P_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.395 1.570 7.965 1.730 ;
    END
  END P_F
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.315 1.570 9.885 1.730 ;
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
        RECT 11.390 1.570 11.650 1.730 ;
        RECT 13.810 1.570 14.070 1.730 ;
        RECT 11.440 1.730 11.600 2.020 ;
        RECT 13.860 1.730 14.020 2.180 ;
        RECT 11.440 2.020 13.860 2.180 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.955 1.570 6.525 1.730 ;
    END
  END B_F
  PIN PE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5720 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.670 1.570 16.930 1.730 ;
        RECT 16.720 1.730 16.880 2.180 ;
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
        RECT 18.065 0.735 18.355 0.945 ;
        RECT 18.355 0.760 19.120 0.920 ;
    END
  END CO_T
  PIN CO_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 19.085 1.575 19.375 1.785 ;
        RECT 18.320 1.600 19.085 1.760 ;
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
        RECT 4.095 2.370 4.255 2.810 ;
        RECT 5.370 2.370 5.530 2.810 ;
        RECT 8.850 2.370 9.010 2.810 ;
        RECT 12.690 2.370 12.850 2.810 ;
        RECT 13.725 2.370 13.885 2.810 ;
        RECT 14.760 2.370 14.920 2.810 ;
        RECT 18.640 2.370 18.800 2.420 ;
        RECT 0.830 2.420 1.090 2.580 ;
        RECT 18.590 2.420 18.850 2.580 ;
        RECT 0.880 2.580 1.040 2.810 ;
        RECT 18.640 2.580 18.800 2.810 ;
        RECT 0.000 2.810 19.680 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 19.680 0.130 ;
        RECT 16.890 0.130 17.220 0.590 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.815 0.310 2.145 0.590 ;
      RECT 4.115 0.310 4.445 0.590 ;
      RECT 4.730 0.310 5.060 0.590 ;
      RECT 6.995 0.310 7.325 0.590 ;
      RECT 7.925 0.310 8.255 0.590 ;
      RECT 8.945 0.310 9.275 0.590 ;
      RECT 10.355 0.310 10.685 0.590 ;
      RECT 11.765 0.310 12.095 0.590 ;
      RECT 13.010 0.310 13.340 0.590 ;
      RECT 14.075 0.310 14.405 0.590 ;
      RECT 15.605 0.310 15.935 0.590 ;
      RECT 16.115 0.310 16.445 0.590 ;
      RECT 17.400 0.310 17.730 0.590 ;
      RECT 4.200 0.590 4.360 0.770 ;
      RECT 9.030 0.590 9.190 0.770 ;
      RECT 11.850 0.590 12.010 0.770 ;
      RECT 16.200 0.590 16.360 0.770 ;
      RECT 17.485 0.590 17.645 1.110 ;
      RECT 4.200 0.770 17.485 0.930 ;
      RECT 7.080 0.930 7.240 1.110 ;
      RECT 16.200 0.930 16.360 1.110 ;
      RECT 2.325 1.110 2.655 1.390 ;
      RECT 3.605 1.110 3.935 1.390 ;
      RECT 4.115 1.110 4.445 1.390 ;
      RECT 5.240 1.110 5.570 1.390 ;
      RECT 6.485 1.110 6.815 1.390 ;
      RECT 6.995 1.110 7.325 1.390 ;
      RECT 8.435 1.110 8.765 1.390 ;
      RECT 8.945 1.110 9.275 1.390 ;
      RECT 9.845 1.110 10.175 1.390 ;
      RECT 10.865 1.110 11.195 1.390 ;
      RECT 11.765 1.110 12.095 1.390 ;
      RECT 12.500 1.110 12.830 1.390 ;
      RECT 13.520 1.110 13.850 1.390 ;
      RECT 14.585 1.110 14.915 1.390 ;
      RECT 16.115 1.110 16.445 1.390 ;
      RECT 16.890 1.110 17.220 1.390 ;
      RECT 17.400 1.110 17.730 1.390 ;
      RECT 1.835 1.970 8.235 2.180 ;
      RECT 8.455 1.970 11.175 2.180 ;
      RECT 2.320 2.360 2.660 2.630 ;
      RECT 3.400 2.360 3.915 2.630 ;
      RECT 4.555 2.360 5.040 2.630 ;
      RECT 5.830 2.360 7.305 2.630 ;
      RECT 9.310 2.360 10.155 2.630 ;
      RECT 11.785 2.360 12.390 2.630 ;
      RECT 13.030 2.360 13.425 2.630 ;
      RECT 14.095 2.360 14.460 2.630 ;
      RECT 0.255 2.395 0.645 2.630 ;
      RECT 1.275 2.395 1.665 2.630 ;
      RECT 18.015 2.395 18.405 2.630 ;
      RECT 19.035 2.395 19.425 2.630 ;
    LAYER Metal2 ;
      RECT 0.350 0.275 0.550 2.645 ;
      RECT 2.390 0.275 2.590 2.645 ;
      RECT 12.565 0.275 12.765 1.390 ;
      RECT 14.140 0.275 14.340 2.645 ;
      RECT 19.130 0.275 19.330 2.645 ;
      RECT 1.880 0.310 2.080 2.220 ;
      RECT 4.795 0.310 4.995 2.645 ;
      RECT 7.060 0.310 7.260 2.645 ;
      RECT 7.990 0.310 8.190 2.220 ;
      RECT 10.420 0.310 10.620 2.665 ;
      RECT 13.075 0.310 13.275 2.645 ;
      RECT 15.670 0.310 15.870 2.665 ;
      RECT 16.955 0.310 17.155 1.390 ;
      RECT 6.550 0.695 6.750 1.415 ;
      RECT 14.650 0.695 14.850 1.415 ;
      RECT 18.110 0.695 18.310 2.645 ;
      RECT 3.670 1.100 3.870 2.645 ;
      RECT 4.180 1.100 4.380 2.665 ;
      RECT 5.305 1.100 5.505 2.245 ;
      RECT 8.500 1.100 8.700 2.220 ;
      RECT 9.010 1.100 9.210 1.820 ;
      RECT 9.910 1.100 10.110 2.665 ;
      RECT 10.930 1.100 11.130 2.220 ;
      RECT 11.830 1.100 12.030 2.645 ;
      RECT 13.585 1.100 13.785 1.820 ;
      RECT 1.370 1.535 1.570 2.665 ;
    LAYER Metal3 ;
      RECT 0.305 0.320 12.810 0.520 ;
      RECT 14.095 0.320 19.375 0.520 ;
      RECT 6.505 0.740 14.895 0.940 ;
      RECT 3.625 1.160 13.830 1.360 ;
      RECT 7.015 1.580 18.355 1.780 ;
      RECT 5.260 2.000 12.075 2.200 ;
      RECT 1.325 2.420 10.155 2.620 ;
      RECT 10.375 2.420 15.915 2.620 ;
  END
END csa_bit_ip_dr

END LIBRARY
