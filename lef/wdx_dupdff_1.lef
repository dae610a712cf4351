VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by wardix.lef from wdx_dupdff_1.gds

MACRO wdx_dupdff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wdx_dupdff_1 0 0 ;
  SIZE 26.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLKA
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.560 1.340 4.040 1.530 ;
        RECT 3.370 1.360 3.560 1.520 ;
    END
  END CLKA
  PIN CLKB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 22.840 1.340 23.320 1.530 ;
        RECT 23.320 1.360 23.510 1.520 ;
    END
  END CLKB
  PIN DA
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 1.570 0.720 1.870 ;
    END
  END DA
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 26.160 1.570 26.640 1.870 ;
    END
  END DB
  PIN QA
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.080 0.550 13.240 3.100 ;
        RECT 12.800 3.100 13.280 3.380 ;
    END
  END QA
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.640 0.550 13.800 3.100 ;
        RECT 13.600 3.100 14.080 3.380 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 12.460 2.230 12.620 3.560 ;
        RECT 14.260 2.230 14.420 3.560 ;
        RECT 0.220 2.270 0.380 3.560 ;
        RECT 2.260 2.270 2.420 3.560 ;
        RECT 4.750 2.270 4.910 3.560 ;
        RECT 6.790 2.270 6.950 3.560 ;
        RECT 19.930 2.270 20.090 3.560 ;
        RECT 21.970 2.270 22.130 3.560 ;
        RECT 24.460 2.270 24.620 3.560 ;
        RECT 26.500 2.270 26.660 3.560 ;
        RECT 3.620 2.320 3.780 2.790 ;
        RECT 23.100 2.320 23.260 2.790 ;
        RECT 3.560 2.790 3.780 2.920 ;
        RECT 23.100 2.790 23.320 2.920 ;
        RECT 7.940 2.870 8.100 3.560 ;
        RECT 10.420 2.870 10.580 3.560 ;
        RECT 16.300 2.870 16.460 3.560 ;
        RECT 18.780 2.870 18.940 3.560 ;
        RECT 3.560 2.920 3.720 3.560 ;
        RECT 23.160 2.920 23.320 3.560 ;
        RECT 0.000 3.560 26.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 26.880 0.220 ;
        RECT 0.220 0.220 0.380 1.050 ;
        RECT 2.260 0.220 2.420 1.050 ;
        RECT 3.560 0.220 3.720 1.150 ;
        RECT 4.750 0.220 4.910 1.050 ;
        RECT 6.790 0.220 6.950 1.050 ;
        RECT 7.940 0.220 8.100 0.820 ;
        RECT 10.420 0.220 10.580 0.820 ;
        RECT 12.460 0.220 12.620 0.820 ;
        RECT 14.260 0.220 14.420 0.820 ;
        RECT 16.300 0.220 16.460 0.820 ;
        RECT 18.780 0.220 18.940 0.820 ;
        RECT 19.930 0.220 20.090 1.050 ;
        RECT 21.970 0.220 22.130 1.050 ;
        RECT 23.160 0.220 23.320 1.150 ;
        RECT 24.460 0.220 24.620 1.050 ;
        RECT 26.500 0.220 26.660 1.050 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.600 0.400 3.180 0.560 ;
      RECT 4.220 0.400 4.570 0.560 ;
      RECT 15.265 0.400 15.475 0.690 ;
      RECT 18.115 0.400 18.325 0.690 ;
      RECT 22.310 0.400 22.660 0.560 ;
      RECT 23.700 0.400 24.280 0.560 ;
      RECT 0.730 0.440 1.910 0.600 ;
      RECT 5.260 0.440 6.280 0.600 ;
      RECT 6.280 0.440 6.440 1.050 ;
      RECT 20.440 0.440 21.620 0.600 ;
      RECT 24.970 0.440 25.990 0.600 ;
      RECT 25.990 0.440 26.150 1.050 ;
      RECT 3.020 0.560 3.180 1.760 ;
      RECT 4.220 0.560 4.380 3.055 ;
      RECT 7.300 0.560 7.460 1.375 ;
      RECT 8.580 0.560 8.740 2.225 ;
      RECT 9.780 0.560 9.940 2.225 ;
      RECT 11.060 0.560 11.220 1.815 ;
      RECT 11.800 0.560 11.960 1.180 ;
      RECT 14.920 0.560 15.080 2.490 ;
      RECT 15.660 0.560 15.820 1.375 ;
      RECT 16.940 0.560 17.100 0.810 ;
      RECT 19.420 0.560 19.580 1.230 ;
      RECT 22.500 0.560 22.660 3.055 ;
      RECT 23.700 0.560 23.860 2.920 ;
      RECT 0.730 0.600 0.890 1.050 ;
      RECT 1.750 0.600 1.910 3.180 ;
      RECT 5.260 0.600 5.420 3.180 ;
      RECT 20.440 0.600 20.600 1.050 ;
      RECT 21.460 0.600 21.620 3.180 ;
      RECT 24.970 0.600 25.130 3.180 ;
      RECT 15.290 0.690 15.450 1.430 ;
      RECT 18.140 0.690 18.300 2.270 ;
      RECT 1.240 0.790 1.400 2.225 ;
      RECT 5.770 0.790 5.930 2.870 ;
      RECT 20.950 0.790 21.110 2.870 ;
      RECT 25.480 0.790 25.640 2.635 ;
      RECT 5.745 0.810 5.770 1.100 ;
      RECT 5.930 0.810 5.955 1.100 ;
      RECT 16.915 0.810 17.125 1.100 ;
      RECT 7.640 0.990 7.800 1.040 ;
      RECT 9.530 0.990 9.780 1.250 ;
      RECT 16.000 0.990 16.160 1.040 ;
      RECT 17.890 0.990 18.140 1.250 ;
      RECT 11.960 1.020 12.740 1.180 ;
      RECT 12.740 1.020 12.900 1.630 ;
      RECT 13.980 1.020 14.920 1.180 ;
      RECT 7.640 1.040 8.580 1.200 ;
      RECT 16.000 1.040 16.915 1.200 ;
      RECT 16.915 1.100 17.100 1.200 ;
      RECT 11.800 1.180 11.960 2.490 ;
      RECT 13.980 1.180 14.140 1.630 ;
      RECT 7.640 1.200 7.800 1.250 ;
      RECT 16.000 1.200 16.160 1.250 ;
      RECT 16.940 1.200 17.100 3.130 ;
      RECT 19.420 1.230 20.950 1.390 ;
      RECT 7.275 1.375 7.485 1.470 ;
      RECT 10.555 1.375 10.880 1.665 ;
      RECT 12.140 1.375 12.465 1.665 ;
      RECT 15.635 1.375 15.845 1.470 ;
      RECT 18.915 1.375 19.240 1.665 ;
      RECT 19.420 1.390 19.580 1.815 ;
      RECT 8.240 1.420 8.400 1.680 ;
      RECT 16.600 1.420 16.760 1.680 ;
      RECT 7.275 1.470 8.240 1.630 ;
      RECT 15.635 1.470 16.600 1.630 ;
      RECT 7.275 1.630 7.485 1.665 ;
      RECT 15.635 1.630 15.845 1.665 ;
      RECT 20.105 1.630 20.425 1.920 ;
      RECT 6.485 1.640 7.275 1.800 ;
      RECT 7.275 1.665 7.460 1.800 ;
      RECT 15.660 1.665 15.820 3.130 ;
      RECT 3.880 1.710 4.040 1.970 ;
      RECT 22.840 1.710 23.000 1.760 ;
      RECT 3.020 1.760 3.880 1.920 ;
      RECT 22.840 1.760 23.700 1.920 ;
      RECT 10.120 1.795 10.280 1.845 ;
      RECT 18.480 1.795 18.640 1.845 ;
      RECT 7.300 1.800 7.460 3.130 ;
      RECT 7.640 1.815 7.965 2.105 ;
      RECT 11.035 1.815 11.245 2.105 ;
      RECT 16.000 1.815 16.325 2.105 ;
      RECT 19.395 1.815 19.605 2.105 ;
      RECT 10.120 1.845 11.035 2.005 ;
      RECT 18.480 1.845 19.395 2.005 ;
      RECT 3.020 1.920 3.180 2.920 ;
      RECT 22.840 1.920 23.000 1.970 ;
      RECT 10.120 2.005 10.280 2.055 ;
      RECT 18.480 2.005 18.640 2.055 ;
      RECT 11.060 2.105 11.220 2.635 ;
      RECT 19.420 2.105 19.580 3.130 ;
      RECT 8.740 2.220 8.990 2.480 ;
      RECT 10.720 2.220 10.880 2.480 ;
      RECT 17.100 2.220 17.350 2.480 ;
      RECT 19.080 2.220 19.240 2.480 ;
      RECT 1.215 2.225 1.425 2.515 ;
      RECT 8.555 2.225 8.740 2.480 ;
      RECT 9.755 2.225 9.965 2.270 ;
      RECT 0.730 2.270 0.890 3.180 ;
      RECT 6.280 2.270 6.440 3.340 ;
      RECT 9.755 2.270 10.720 2.430 ;
      RECT 18.140 2.270 19.080 2.430 ;
      RECT 20.440 2.270 20.600 3.180 ;
      RECT 25.990 2.270 26.150 3.340 ;
      RECT 9.755 2.430 9.965 2.515 ;
      RECT 18.140 2.430 18.300 3.130 ;
      RECT 8.555 2.480 8.765 2.515 ;
      RECT 1.240 2.515 1.400 2.870 ;
      RECT 8.580 2.515 8.740 3.130 ;
      RECT 9.780 2.515 9.940 3.130 ;
      RECT 11.035 2.635 11.245 2.925 ;
      RECT 25.455 2.635 25.665 2.925 ;
      RECT 11.060 2.925 11.220 3.130 ;
      RECT 2.600 3.055 2.900 3.380 ;
      RECT 4.195 3.055 4.405 3.345 ;
      RECT 22.475 3.055 22.685 3.345 ;
      RECT 23.980 3.055 24.280 3.380 ;
      RECT 0.730 3.180 1.910 3.340 ;
      RECT 5.260 3.180 6.280 3.340 ;
      RECT 20.440 3.180 21.620 3.340 ;
      RECT 24.970 3.180 25.990 3.340 ;
    LAYER Metal2 ;
      RECT 15.225 0.445 18.365 0.645 ;
      RECT 5.705 0.855 17.165 1.055 ;
      RECT 7.235 1.420 10.835 1.620 ;
      RECT 12.185 1.420 19.195 1.620 ;
      RECT 20.165 1.630 20.365 2.270 ;
      RECT 7.685 1.860 11.285 2.060 ;
      RECT 16.045 1.860 19.645 2.060 ;
      RECT 1.175 2.270 8.805 2.470 ;
      RECT 9.715 2.270 20.410 2.470 ;
      RECT 10.995 2.680 25.705 2.880 ;
      RECT 2.585 3.100 4.445 3.300 ;
      RECT 22.435 3.100 24.295 3.300 ;
  END
END wdx_dupdff_1

END LIBRARY
