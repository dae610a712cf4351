VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by wardix.lef from wdx_duplat_1.gds

MACRO wdx_duplat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wdx_duplat_1 0 0 ;
  SIZE 13.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN DA
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.640 1.570 3.120 1.870 ;
    END
  END DA
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.800 1.570 11.280 1.870 ;
    END
  END DB
  PIN GATEA
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3302 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.710 1.590 1.190 1.890 ;
        RECT 0.575 1.610 0.710 1.870 ;
    END
  END GATEA
  PIN GATEB
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3302 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.730 1.590 13.210 1.890 ;
        RECT 13.210 1.610 13.345 1.870 ;
    END
  END GATEB
  PIN QA
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.370 0.550 6.530 2.850 ;
        RECT 6.040 2.850 6.530 3.210 ;
        RECT 6.040 3.210 6.520 3.250 ;
    END
  END QA
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.390 0.550 7.550 2.850 ;
        RECT 7.390 2.850 7.880 3.210 ;
        RECT 7.400 3.210 7.880 3.250 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 2.270 0.990 3.560 ;
        RECT 2.900 2.270 3.060 3.560 ;
        RECT 6.880 2.270 7.040 3.560 ;
        RECT 10.860 2.270 11.020 3.560 ;
        RECT 12.930 2.270 13.090 3.560 ;
        RECT 3.920 2.870 4.080 3.560 ;
        RECT 5.160 2.870 5.320 3.560 ;
        RECT 8.600 2.870 8.760 3.560 ;
        RECT 9.840 2.870 10.000 3.560 ;
        RECT 0.000 3.560 13.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.920 0.220 ;
        RECT 0.830 0.220 0.990 1.360 ;
        RECT 2.900 0.220 3.060 1.050 ;
        RECT 3.920 0.220 4.080 0.820 ;
        RECT 5.160 0.220 5.320 0.820 ;
        RECT 6.880 0.220 7.040 1.150 ;
        RECT 8.600 0.220 8.760 0.820 ;
        RECT 9.840 0.220 10.000 0.820 ;
        RECT 10.860 0.220 11.020 1.050 ;
        RECT 12.930 0.220 13.090 1.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.370 0.440 2.390 0.600 ;
      RECT 2.390 0.440 2.550 1.050 ;
      RECT 11.370 0.440 12.550 0.600 ;
      RECT 3.410 0.560 3.570 1.540 ;
      RECT 4.650 0.560 4.810 1.465 ;
      RECT 5.700 0.560 5.860 3.130 ;
      RECT 8.060 0.560 8.220 3.130 ;
      RECT 9.110 0.560 9.270 1.055 ;
      RECT 10.350 0.560 10.510 1.230 ;
      RECT 1.370 0.600 1.530 3.180 ;
      RECT 11.370 0.600 11.530 1.050 ;
      RECT 12.390 0.600 12.550 3.180 ;
      RECT 0.220 0.760 0.380 3.220 ;
      RECT 13.540 0.760 13.700 3.220 ;
      RECT 1.880 0.790 2.040 1.230 ;
      RECT 11.880 0.790 12.040 1.260 ;
      RECT 3.750 1.040 4.045 1.360 ;
      RECT 9.530 1.050 9.690 1.100 ;
      RECT 9.085 1.055 9.295 1.345 ;
      RECT 8.400 1.070 8.560 1.120 ;
      RECT 9.530 1.100 10.350 1.230 ;
      RECT 8.400 1.120 9.085 1.280 ;
      RECT 1.880 1.230 3.410 1.390 ;
      RECT 9.530 1.230 11.880 1.260 ;
      RECT 9.530 1.260 9.690 1.310 ;
      RECT 10.350 1.260 12.040 1.390 ;
      RECT 8.400 1.280 8.560 1.330 ;
      RECT 9.110 1.345 9.270 2.120 ;
      RECT 1.880 1.390 2.040 2.870 ;
      RECT 10.350 1.390 10.510 2.285 ;
      RECT 11.880 1.390 12.040 2.870 ;
      RECT 9.875 1.450 10.170 1.770 ;
      RECT 4.625 1.465 4.835 1.720 ;
      RECT 4.230 1.490 4.390 1.620 ;
      RECT 3.410 1.540 4.230 1.620 ;
      RECT 5.860 1.570 6.020 1.830 ;
      RECT 7.900 1.570 8.060 1.830 ;
      RECT 3.385 1.620 4.230 1.700 ;
      RECT 4.230 1.620 4.390 1.750 ;
      RECT 5.360 1.670 5.520 1.755 ;
      RECT 3.385 1.700 3.595 2.165 ;
      RECT 4.625 1.720 5.360 1.755 ;
      RECT 4.650 1.755 5.360 1.880 ;
      RECT 5.360 1.755 5.520 1.930 ;
      RECT 8.635 1.860 8.930 2.180 ;
      RECT 4.650 1.880 4.810 3.130 ;
      RECT 4.230 2.070 4.390 2.120 ;
      RECT 9.530 2.070 9.690 2.330 ;
      RECT 4.230 2.120 4.650 2.280 ;
      RECT 9.110 2.120 9.530 2.280 ;
      RECT 3.410 2.165 3.570 3.130 ;
      RECT 2.390 2.270 2.550 3.340 ;
      RECT 4.990 2.270 5.285 2.590 ;
      RECT 11.370 2.270 11.530 3.180 ;
      RECT 4.230 2.280 4.390 2.330 ;
      RECT 9.110 2.280 9.270 3.130 ;
      RECT 10.325 2.285 10.535 2.575 ;
      RECT 10.350 2.575 10.510 3.130 ;
      RECT 1.370 3.180 2.390 3.340 ;
      RECT 11.370 3.180 12.550 3.340 ;
      RECT 0.130 3.220 0.390 3.380 ;
      RECT 13.530 3.220 13.790 3.380 ;
    LAYER Metal2 ;
      RECT 3.795 1.100 9.335 1.300 ;
      RECT 4.585 1.510 10.125 1.710 ;
      RECT 3.345 1.920 8.885 2.120 ;
      RECT 5.035 2.330 10.575 2.530 ;
  END
END wdx_duplat_1

END LIBRARY
