VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by wardix.lef from wdx_dupdff_1.gds

MACRO wdx_dupdff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wdx_dupdff_1 0 0 ;
  SIZE 26.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLKA
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.150 1.340 5.630 1.530 ;
    END
  END CLKA
  PIN CLKB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 20.770 1.340 21.250 1.530 ;
    END
  END CLKB
  PIN DA
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.160 1.570 2.640 1.870 ;
    END
  END DA
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.760 1.570 24.240 1.870 ;
    END
  END DB
  PIN QA
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.220 0.550 0.380 3.100 ;
        RECT 0.180 3.100 0.660 3.380 ;
    END
  END QA
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 26.020 0.550 26.180 3.100 ;
        RECT 25.740 3.100 26.220 3.380 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.840 2.230 1.000 3.560 ;
        RECT 25.400 2.230 25.560 3.560 ;
        RECT 2.010 2.270 2.170 3.560 ;
        RECT 4.050 2.270 4.210 3.560 ;
        RECT 6.540 2.270 6.700 3.560 ;
        RECT 8.580 2.270 8.740 3.560 ;
        RECT 17.660 2.270 17.820 3.560 ;
        RECT 19.700 2.270 19.860 3.560 ;
        RECT 22.190 2.270 22.350 3.560 ;
        RECT 24.230 2.270 24.390 3.560 ;
        RECT 5.410 2.320 5.570 2.790 ;
        RECT 20.830 2.320 20.990 2.790 ;
        RECT 5.350 2.790 5.570 2.920 ;
        RECT 20.830 2.790 21.050 2.920 ;
        RECT 9.730 2.870 9.890 3.560 ;
        RECT 12.210 2.870 12.370 3.560 ;
        RECT 14.030 2.870 14.190 3.560 ;
        RECT 16.510 2.870 16.670 3.560 ;
        RECT 5.350 2.920 5.510 3.560 ;
        RECT 20.890 2.920 21.050 3.560 ;
        RECT 0.000 3.560 26.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 26.400 0.220 ;
        RECT 0.840 0.220 1.000 0.820 ;
        RECT 2.010 0.220 2.170 1.050 ;
        RECT 4.050 0.220 4.210 1.050 ;
        RECT 5.350 0.220 5.510 1.150 ;
        RECT 6.540 0.220 6.700 1.050 ;
        RECT 8.580 0.220 8.740 1.050 ;
        RECT 9.730 0.220 9.890 0.820 ;
        RECT 12.210 0.220 12.370 0.820 ;
        RECT 14.030 0.220 14.190 0.820 ;
        RECT 16.510 0.220 16.670 0.820 ;
        RECT 17.660 0.220 17.820 1.050 ;
        RECT 19.700 0.220 19.860 1.050 ;
        RECT 20.890 0.220 21.050 1.150 ;
        RECT 22.190 0.220 22.350 1.050 ;
        RECT 24.230 0.220 24.390 1.050 ;
        RECT 25.400 0.220 25.560 0.820 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.390 0.400 4.970 0.560 ;
      RECT 6.010 0.400 6.360 0.560 ;
      RECT 13.365 0.400 13.575 0.690 ;
      RECT 15.845 0.400 16.055 0.690 ;
      RECT 20.040 0.400 20.390 0.560 ;
      RECT 21.430 0.400 22.010 0.560 ;
      RECT 2.520 0.440 3.700 0.600 ;
      RECT 7.050 0.440 8.070 0.600 ;
      RECT 8.070 0.440 8.230 1.050 ;
      RECT 18.170 0.440 19.350 0.600 ;
      RECT 22.700 0.440 23.720 0.600 ;
      RECT 23.720 0.440 23.880 1.050 ;
      RECT 1.500 0.560 1.660 2.490 ;
      RECT 4.810 0.560 4.970 1.760 ;
      RECT 6.010 0.560 6.170 3.055 ;
      RECT 9.090 0.560 9.250 1.375 ;
      RECT 10.370 0.560 10.530 2.220 ;
      RECT 11.570 0.560 11.730 2.225 ;
      RECT 12.850 0.560 13.010 1.815 ;
      RECT 14.670 0.560 14.830 0.810 ;
      RECT 17.150 0.560 17.310 1.230 ;
      RECT 20.230 0.560 20.390 3.055 ;
      RECT 21.430 0.560 21.590 2.920 ;
      RECT 24.740 0.560 24.900 1.180 ;
      RECT 2.520 0.600 2.680 1.050 ;
      RECT 3.540 0.600 3.700 3.180 ;
      RECT 7.050 0.600 7.210 3.180 ;
      RECT 18.170 0.600 18.330 1.050 ;
      RECT 19.190 0.600 19.350 3.180 ;
      RECT 22.700 0.600 22.860 3.180 ;
      RECT 13.390 0.690 13.550 1.375 ;
      RECT 15.870 0.690 16.030 2.270 ;
      RECT 3.030 0.790 3.190 2.635 ;
      RECT 7.560 0.790 7.720 2.870 ;
      RECT 18.680 0.790 18.840 2.870 ;
      RECT 23.210 0.790 23.370 2.635 ;
      RECT 7.535 0.810 7.560 1.100 ;
      RECT 7.720 0.810 7.745 1.100 ;
      RECT 14.645 0.810 14.855 1.100 ;
      RECT 9.430 0.990 9.590 1.040 ;
      RECT 11.320 0.990 11.570 1.250 ;
      RECT 13.730 0.990 13.890 1.040 ;
      RECT 15.620 0.990 15.870 1.250 ;
      RECT 0.560 1.020 1.500 1.180 ;
      RECT 24.900 1.020 25.680 1.180 ;
      RECT 25.680 1.020 25.840 1.630 ;
      RECT 9.430 1.040 10.370 1.200 ;
      RECT 13.730 1.040 14.645 1.200 ;
      RECT 14.645 1.100 14.830 1.200 ;
      RECT 0.560 1.180 0.720 1.630 ;
      RECT 24.740 1.180 24.900 2.490 ;
      RECT 9.430 1.200 9.590 1.250 ;
      RECT 13.730 1.200 13.890 1.250 ;
      RECT 14.670 1.200 14.830 3.130 ;
      RECT 17.150 1.230 18.680 1.390 ;
      RECT 0.995 1.375 1.320 1.665 ;
      RECT 9.065 1.375 9.275 1.470 ;
      RECT 12.345 1.375 12.670 1.665 ;
      RECT 13.365 1.375 13.575 1.470 ;
      RECT 16.645 1.375 16.970 1.665 ;
      RECT 25.080 1.375 25.405 1.665 ;
      RECT 17.150 1.390 17.310 1.815 ;
      RECT 10.030 1.420 10.190 1.680 ;
      RECT 14.330 1.420 14.490 1.680 ;
      RECT 9.065 1.470 10.030 1.630 ;
      RECT 13.365 1.470 14.330 1.630 ;
      RECT 9.065 1.630 9.275 1.665 ;
      RECT 13.365 1.630 13.575 1.665 ;
      RECT 17.835 1.630 18.155 1.920 ;
      RECT 8.275 1.640 9.065 1.800 ;
      RECT 9.065 1.665 9.250 1.800 ;
      RECT 13.390 1.665 13.550 3.130 ;
      RECT 5.670 1.710 5.830 1.970 ;
      RECT 20.570 1.710 20.730 1.760 ;
      RECT 4.810 1.760 5.670 1.920 ;
      RECT 20.570 1.760 21.430 1.920 ;
      RECT 11.910 1.795 12.070 1.845 ;
      RECT 16.210 1.795 16.370 1.845 ;
      RECT 9.090 1.800 9.250 3.130 ;
      RECT 9.430 1.815 9.755 2.105 ;
      RECT 12.825 1.815 13.035 2.105 ;
      RECT 13.730 1.815 14.055 2.105 ;
      RECT 17.125 1.815 17.335 2.105 ;
      RECT 11.910 1.845 12.825 2.005 ;
      RECT 16.210 1.845 17.125 2.005 ;
      RECT 4.810 1.920 4.970 2.920 ;
      RECT 20.570 1.920 20.730 1.970 ;
      RECT 11.910 2.005 12.070 2.055 ;
      RECT 16.210 2.005 16.370 2.055 ;
      RECT 12.850 2.105 13.010 2.635 ;
      RECT 17.150 2.105 17.310 3.130 ;
      RECT 10.370 2.220 10.780 2.370 ;
      RECT 12.510 2.220 12.670 2.480 ;
      RECT 14.830 2.220 15.080 2.480 ;
      RECT 16.810 2.220 16.970 2.480 ;
      RECT 11.545 2.225 11.755 2.270 ;
      RECT 2.520 2.270 2.680 3.180 ;
      RECT 8.070 2.270 8.230 3.340 ;
      RECT 11.545 2.270 12.510 2.430 ;
      RECT 15.870 2.270 16.810 2.430 ;
      RECT 18.170 2.270 18.330 3.180 ;
      RECT 23.720 2.270 23.880 3.340 ;
      RECT 10.345 2.370 10.780 2.480 ;
      RECT 11.545 2.430 11.755 2.515 ;
      RECT 15.870 2.430 16.030 3.130 ;
      RECT 10.345 2.480 10.555 2.925 ;
      RECT 11.570 2.515 11.730 3.130 ;
      RECT 3.005 2.635 3.215 2.925 ;
      RECT 12.825 2.635 13.035 2.925 ;
      RECT 23.185 2.635 23.395 2.925 ;
      RECT 10.370 2.925 10.530 3.130 ;
      RECT 12.850 2.925 13.010 3.130 ;
      RECT 4.390 3.055 4.690 3.380 ;
      RECT 5.985 3.055 6.195 3.345 ;
      RECT 20.205 3.055 20.415 3.345 ;
      RECT 21.710 3.055 22.010 3.380 ;
      RECT 2.520 3.180 3.700 3.340 ;
      RECT 7.050 3.180 8.070 3.340 ;
      RECT 18.170 3.180 19.350 3.340 ;
      RECT 22.700 3.180 23.720 3.340 ;
    LAYER Metal2 ;
      RECT 6.725 0.445 13.615 0.645 ;
      RECT 15.805 0.445 19.675 0.645 ;
      RECT 6.770 0.645 6.970 2.270 ;
      RECT 19.430 0.645 19.630 2.270 ;
      RECT 7.495 0.855 14.895 1.055 ;
      RECT 1.030 1.375 1.230 2.270 ;
      RECT 25.170 1.375 25.370 2.270 ;
      RECT 9.025 1.420 12.625 1.620 ;
      RECT 13.325 1.420 16.925 1.620 ;
      RECT 17.895 1.630 18.095 2.270 ;
      RECT 9.475 1.860 13.075 2.060 ;
      RECT 13.775 1.860 17.375 2.060 ;
      RECT 0.985 2.270 7.015 2.470 ;
      RECT 11.505 2.270 18.140 2.470 ;
      RECT 19.385 2.270 25.415 2.470 ;
      RECT 2.965 2.680 10.595 2.880 ;
      RECT 12.785 2.680 23.435 2.880 ;
      RECT 4.375 3.100 6.235 3.300 ;
      RECT 20.165 3.100 22.025 3.300 ;
  END
END wdx_dupdff_1

END LIBRARY
