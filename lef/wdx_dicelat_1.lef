VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# written by wardix.lef from wdx_dicelat_1.gds

MACRO wdx_dicelat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wdx_dicelat_1 0 0 ;
  SIZE 14.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2210 LAYER Metal1 ;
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
        RECT 13.810 0.770 13.970 2.450 ;
        RECT 13.730 2.450 14.210 3.150 ;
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
        RECT 13.140 2.550 13.300 3.560 ;
        RECT 5.070 2.640 5.230 3.560 ;
        RECT 7.590 2.640 7.750 3.560 ;
        RECT 10.110 2.640 10.270 3.560 ;
        RECT 12.630 2.640 12.790 3.560 ;
        RECT 0.000 3.560 14.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.400 0.220 ;
        RECT 0.190 0.220 0.350 1.360 ;
        RECT 1.310 0.220 1.470 1.360 ;
        RECT 2.430 0.220 2.590 1.360 ;
        RECT 5.070 0.220 5.230 1.050 ;
        RECT 7.590 0.220 7.750 1.050 ;
        RECT 10.110 0.220 10.270 1.050 ;
        RECT 12.630 0.220 12.790 1.050 ;
        RECT 13.140 0.220 13.300 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.800 0.760 0.960 3.220 ;
      RECT 1.920 0.760 2.080 1.660 ;
      RECT 3.040 0.760 3.200 3.040 ;
      RECT 3.910 0.790 4.070 2.900 ;
      RECT 4.420 0.790 4.580 1.485 ;
      RECT 6.430 0.790 6.590 2.615 ;
      RECT 6.940 0.790 7.100 2.900 ;
      RECT 8.950 0.790 9.110 2.900 ;
      RECT 9.460 0.790 9.620 2.900 ;
      RECT 11.470 0.790 11.630 2.615 ;
      RECT 11.980 0.790 12.140 2.015 ;
      RECT 2.965 0.845 3.040 1.155 ;
      RECT 3.200 0.845 3.275 1.155 ;
      RECT 3.835 0.845 3.910 1.155 ;
      RECT 4.070 0.845 4.145 1.155 ;
      RECT 8.875 0.845 8.950 1.155 ;
      RECT 9.110 0.845 9.185 1.155 ;
      RECT 4.345 1.485 4.655 1.795 ;
      RECT 12.385 1.485 12.695 1.795 ;
      RECT 2.685 1.610 2.845 1.870 ;
      RECT 1.920 1.660 2.685 1.820 ;
      RECT 4.420 1.795 4.580 2.900 ;
      RECT 1.920 1.820 2.080 2.615 ;
      RECT 3.385 2.015 3.695 2.325 ;
      RECT 11.905 2.015 12.215 2.325 ;
      RECT 4.580 2.090 5.420 2.250 ;
      RECT 7.100 2.090 7.940 2.250 ;
      RECT 9.620 2.090 10.460 2.250 ;
      RECT 12.215 2.090 13.605 2.250 ;
      RECT 11.980 2.325 12.140 2.900 ;
      RECT 1.845 2.615 2.155 2.925 ;
      RECT 6.355 2.615 6.665 2.925 ;
      RECT 11.395 2.615 11.705 2.925 ;
      RECT 1.920 2.925 2.080 3.040 ;
      RECT 0.800 3.220 1.090 3.380 ;
    LAYER Metal2 ;
      RECT 2.975 0.855 3.265 0.900 ;
      RECT 3.845 0.855 4.135 0.900 ;
      RECT 8.885 0.855 9.175 1.145 ;
      RECT 2.975 0.900 8.885 1.100 ;
      RECT 2.975 1.100 3.265 1.145 ;
      RECT 3.845 1.100 4.135 1.145 ;
      RECT 4.355 1.495 4.645 1.540 ;
      RECT 12.395 1.495 12.685 1.785 ;
      RECT 4.355 1.540 12.395 1.740 ;
      RECT 4.355 1.740 4.645 1.785 ;
      RECT 3.395 2.025 3.685 2.070 ;
      RECT 11.915 2.025 12.205 2.315 ;
      RECT 3.395 2.070 11.915 2.270 ;
      RECT 3.395 2.270 3.685 2.315 ;
      RECT 1.855 2.625 2.145 2.670 ;
      RECT 6.365 2.625 6.655 2.670 ;
      RECT 11.405 2.625 11.695 2.915 ;
      RECT 1.855 2.670 11.405 2.870 ;
      RECT 1.855 2.870 2.145 2.915 ;
      RECT 6.365 2.870 6.655 2.915 ;
  END
END wdx_dicelat_1

END LIBRARY
