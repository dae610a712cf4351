VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by wardix.lef from wdx_dicelat_1.gds

MACRO wdx_dicelat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wdx_dicelat_1 0 0 ;
  SIZE 15.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.245 1.590 1.725 1.890 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4394 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 1.590 0.610 1.890 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8200 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.250 0.770 15.410 2.450 ;
        RECT 15.170 2.450 15.650 3.150 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.190 2.100 0.350 3.560 ;
        RECT 1.310 2.100 1.470 3.560 ;
        RECT 2.430 2.100 2.590 3.560 ;
        RECT 3.550 2.100 3.710 3.560 ;
        RECT 14.580 2.550 14.740 3.560 ;
        RECT 6.510 2.640 6.670 3.560 ;
        RECT 9.030 2.640 9.190 3.560 ;
        RECT 11.550 2.640 11.710 3.560 ;
        RECT 14.070 2.640 14.230 3.560 ;
        RECT 0.000 3.560 15.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.840 0.220 ;
        RECT 0.190 0.220 0.350 1.360 ;
        RECT 1.310 0.220 1.470 1.360 ;
        RECT 2.430 0.220 2.590 1.360 ;
        RECT 3.550 0.220 3.710 1.360 ;
        RECT 6.510 0.220 6.670 1.050 ;
        RECT 9.030 0.220 9.190 1.050 ;
        RECT 11.550 0.220 11.710 1.050 ;
        RECT 14.070 0.220 14.230 1.050 ;
        RECT 14.580 0.220 14.740 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.800 0.760 0.960 3.220 ;
      RECT 1.920 0.760 2.080 2.615 ;
      RECT 3.040 0.760 3.200 1.660 ;
      RECT 4.160 0.760 4.320 3.040 ;
      RECT 5.350 0.790 5.510 2.900 ;
      RECT 5.860 0.790 6.020 1.485 ;
      RECT 7.870 0.790 8.030 2.615 ;
      RECT 8.380 0.790 8.540 2.900 ;
      RECT 10.390 0.790 10.550 2.900 ;
      RECT 10.900 0.790 11.060 2.900 ;
      RECT 12.910 0.790 13.070 2.615 ;
      RECT 13.420 0.790 13.580 2.015 ;
      RECT 4.085 0.845 4.160 1.155 ;
      RECT 4.320 0.845 4.395 1.155 ;
      RECT 5.275 0.845 5.350 1.155 ;
      RECT 5.510 0.845 5.585 1.155 ;
      RECT 10.315 0.845 10.390 1.155 ;
      RECT 10.550 0.845 10.625 1.155 ;
      RECT 5.785 1.485 6.095 1.795 ;
      RECT 13.825 1.485 14.135 1.795 ;
      RECT 3.805 1.610 3.965 1.870 ;
      RECT 3.040 1.660 3.805 1.820 ;
      RECT 5.860 1.795 6.020 2.900 ;
      RECT 3.040 1.820 3.200 3.040 ;
      RECT 4.825 2.015 5.135 2.325 ;
      RECT 13.345 2.015 13.655 2.325 ;
      RECT 6.020 2.090 6.860 2.250 ;
      RECT 8.540 2.090 9.380 2.250 ;
      RECT 11.060 2.090 11.900 2.250 ;
      RECT 13.655 2.090 15.045 2.250 ;
      RECT 13.420 2.325 13.580 2.900 ;
      RECT 1.845 2.615 2.155 2.925 ;
      RECT 7.795 2.615 8.105 2.925 ;
      RECT 12.835 2.615 13.145 2.925 ;
      RECT 1.920 2.925 2.080 3.040 ;
      RECT 0.800 3.220 1.090 3.380 ;
    LAYER Metal2 ;
      RECT 4.095 0.855 4.385 0.900 ;
      RECT 5.285 0.855 5.575 0.900 ;
      RECT 10.325 0.855 10.615 1.145 ;
      RECT 4.095 0.900 10.325 1.100 ;
      RECT 4.095 1.100 4.385 1.145 ;
      RECT 5.285 1.100 5.575 1.145 ;
      RECT 5.795 1.495 6.085 1.540 ;
      RECT 13.835 1.495 14.125 1.785 ;
      RECT 5.795 1.540 13.835 1.740 ;
      RECT 5.795 1.740 6.085 1.785 ;
      RECT 4.835 2.025 5.125 2.070 ;
      RECT 13.355 2.025 13.645 2.315 ;
      RECT 4.835 2.070 13.355 2.270 ;
      RECT 4.835 2.270 5.125 2.315 ;
      RECT 1.855 2.625 2.145 2.670 ;
      RECT 7.805 2.625 8.095 2.670 ;
      RECT 12.845 2.625 13.135 2.915 ;
      RECT 1.855 2.670 12.845 2.870 ;
      RECT 1.855 2.870 2.145 2.915 ;
      RECT 7.805 2.870 8.095 2.915 ;
  END
END wdx_dicelat_1

END LIBRARY
