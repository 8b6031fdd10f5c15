VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sec_celem_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sec_celem_1 0 0 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2574 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.115 1.065 1.825 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2574 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.115 1.545 1.825 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1013 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.810 0.500 2.030 1.390 ;
        RECT 1.810 1.390 2.910 1.550 ;
        RECT 1.810 1.550 2.030 3.280 ;
        RECT 2.910 1.340 3.070 1.600 ;
    END
  END Y
  PIN YN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5032 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.305 1.990 2.465 2.040 ;
        RECT 2.305 2.040 3.250 2.200 ;
        RECT 2.305 2.200 2.465 2.250 ;
        RECT 3.250 0.500 3.470 3.280 ;
    END
  END YN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.500 2.080 0.660 3.560 ;
        RECT 2.770 3.020 2.930 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
        RECT 0.500 0.220 0.660 1.200 ;
        RECT 2.770 0.220 2.930 0.760 ;
    END
  END VSS
END sec_celem_1

MACRO sec_ckgate_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sec_ckgate_1 0 0 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4680 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.210 0.690 4.430 1.840 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5141 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.370 0.500 0.590 3.280 ;
    END
  END GATE
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6912 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.130 0.500 6.350 3.280 ;
    END
  END GCLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
        RECT 2.515 2.900 2.675 3.560 ;
        RECT 3.535 2.480 3.695 3.560 ;
        RECT 4.610 2.480 4.770 3.560 ;
        RECT 5.630 2.680 5.790 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
        RECT 2.515 0.220 2.675 0.880 ;
        RECT 3.535 0.220 3.695 1.100 ;
        RECT 5.630 0.220 5.790 0.880 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.775 1.145 0.985 1.575 ;
      RECT 1.280 0.500 1.440 1.690 ;
      RECT 1.280 1.690 2.670 1.850 ;
      RECT 1.280 1.850 1.440 3.280 ;
      RECT 1.625 1.255 1.735 1.465 ;
      RECT 1.625 2.075 1.735 2.285 ;
      RECT 1.735 1.215 1.945 1.505 ;
      RECT 1.735 2.035 1.945 2.325 ;
      RECT 1.945 1.255 2.055 1.465 ;
      RECT 1.945 2.075 2.055 2.285 ;
      RECT 2.260 2.300 2.420 2.350 ;
      RECT 2.260 2.350 3.025 2.510 ;
      RECT 2.260 2.510 2.420 2.560 ;
      RECT 2.670 1.640 2.830 1.900 ;
      RECT 3.025 0.500 3.185 3.280 ;
      RECT 4.045 2.020 4.205 3.280 ;
      RECT 4.205 2.020 5.790 2.180 ;
      RECT 4.610 0.500 4.770 2.020 ;
      RECT 5.095 0.475 5.305 0.905 ;
      RECT 5.095 2.835 5.305 3.125 ;
      RECT 5.120 2.680 5.280 2.835 ;
      RECT 5.120 3.125 5.280 3.280 ;
      RECT 5.790 1.570 5.950 2.180 ;
    LAYER Via1 ;
      RECT 0.785 1.265 0.975 1.455 ;
      RECT 1.745 1.265 1.935 1.455 ;
      RECT 1.745 2.085 1.935 2.275 ;
      RECT 4.225 1.585 4.415 1.775 ;
      RECT 5.105 0.595 5.295 0.785 ;
      RECT 5.105 2.885 5.295 3.075 ;
    LAYER Metal2 ;
      RECT 0.780 1.215 0.980 1.460 ;
      RECT 0.780 1.460 0.980 1.505 ;
      RECT 0.980 1.260 1.460 1.460 ;
      RECT 1.260 1.460 1.460 2.080 ;
      RECT 1.260 2.080 5.100 2.280 ;
      RECT 1.740 1.215 1.940 1.460 ;
      RECT 1.740 1.460 1.940 1.505 ;
      RECT 1.740 2.035 1.940 2.080 ;
      RECT 1.740 2.280 1.940 2.325 ;
      RECT 1.940 1.260 4.220 1.460 ;
      RECT 4.220 1.260 4.420 1.825 ;
      RECT 5.100 0.545 5.300 3.125 ;
  END
END sec_ckgate_1

MACRO sec_ckmux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sec_ckmux2_1 0 0 ;
  SIZE 22.080 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4472 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.730 1.115 3.950 2.245 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4472 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 20.050 1.115 20.270 2.245 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2470 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.890 1.115 12.110 1.825 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3605 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.330 0.500 1.550 3.280 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 22.080 4.000 ;
        RECT 0.705 2.200 0.865 3.560 ;
        RECT 2.490 2.580 2.650 3.560 ;
        RECT 3.510 2.680 3.670 3.560 ;
        RECT 5.255 2.900 5.415 3.560 ;
        RECT 8.025 2.900 8.185 3.560 ;
        RECT 11.365 2.680 11.525 3.560 ;
        RECT 12.800 2.900 12.960 3.560 ;
        RECT 15.630 2.900 15.790 3.560 ;
        RECT 18.400 2.900 18.560 3.560 ;
        RECT 20.145 2.680 20.305 3.560 ;
        RECT 21.165 2.580 21.325 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 22.080 0.220 ;
        RECT 0.195 0.220 0.355 1.000 ;
        RECT 3.000 0.220 3.160 1.260 ;
        RECT 3.510 0.220 3.670 0.880 ;
        RECT 5.255 0.220 5.415 0.880 ;
        RECT 8.025 0.220 8.185 0.880 ;
        RECT 10.855 0.220 11.015 0.880 ;
        RECT 12.290 0.220 12.450 0.880 ;
        RECT 15.630 0.220 15.790 0.880 ;
        RECT 18.400 0.220 18.560 0.880 ;
        RECT 20.145 0.220 20.305 0.880 ;
        RECT 20.655 0.220 20.815 1.260 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.170 2.935 0.380 3.225 ;
      RECT 0.195 2.200 0.355 2.935 ;
      RECT 0.195 3.225 0.355 3.280 ;
      RECT 0.425 1.385 0.635 1.815 ;
      RECT 0.935 1.385 1.145 1.815 ;
      RECT 1.845 1.455 1.870 1.745 ;
      RECT 1.870 0.500 2.030 1.455 ;
      RECT 1.870 1.455 2.055 1.780 ;
      RECT 1.870 1.780 2.030 3.280 ;
      RECT 2.055 1.620 3.000 1.780 ;
      RECT 2.210 1.965 2.420 2.395 ;
      RECT 3.000 1.620 3.160 3.280 ;
      RECT 4.210 2.035 4.420 2.325 ;
      RECT 4.235 0.500 4.395 2.035 ;
      RECT 4.235 2.325 4.395 3.280 ;
      RECT 4.720 2.935 4.930 3.225 ;
      RECT 4.745 0.500 4.905 2.350 ;
      RECT 4.745 2.350 5.510 2.510 ;
      RECT 4.745 2.510 4.905 2.935 ;
      RECT 4.745 3.225 4.905 3.280 ;
      RECT 5.100 1.640 5.260 1.690 ;
      RECT 5.100 1.690 6.490 1.850 ;
      RECT 5.100 1.850 5.260 1.900 ;
      RECT 5.510 2.300 5.670 2.560 ;
      RECT 5.875 1.255 5.985 1.465 ;
      RECT 5.875 2.075 5.985 2.285 ;
      RECT 5.985 1.215 6.195 1.505 ;
      RECT 5.985 2.035 6.195 2.325 ;
      RECT 6.195 1.255 6.305 1.465 ;
      RECT 6.195 2.075 6.305 2.285 ;
      RECT 6.465 2.935 6.675 3.225 ;
      RECT 6.490 0.500 6.650 2.935 ;
      RECT 6.490 3.225 6.650 3.280 ;
      RECT 6.945 1.145 7.155 1.575 ;
      RECT 6.945 1.965 7.155 2.395 ;
      RECT 7.370 0.500 7.530 2.350 ;
      RECT 7.370 2.350 8.280 2.510 ;
      RECT 7.370 2.510 7.530 3.280 ;
      RECT 7.870 1.640 8.030 1.690 ;
      RECT 7.870 1.690 9.260 1.850 ;
      RECT 7.870 1.850 8.030 1.900 ;
      RECT 8.280 2.300 8.440 2.560 ;
      RECT 8.645 1.255 8.755 1.465 ;
      RECT 8.645 2.075 8.755 2.285 ;
      RECT 8.755 1.215 8.965 1.505 ;
      RECT 8.755 2.035 8.965 2.325 ;
      RECT 8.965 1.255 9.075 1.465 ;
      RECT 8.965 2.075 9.075 2.285 ;
      RECT 9.260 0.500 9.420 3.280 ;
      RECT 9.715 1.145 9.925 1.575 ;
      RECT 10.170 0.500 10.330 1.720 ;
      RECT 10.170 1.720 10.330 3.280 ;
      RECT 10.330 1.720 11.525 1.880 ;
      RECT 10.575 1.065 10.785 1.495 ;
      RECT 11.365 0.500 11.525 1.720 ;
      RECT 12.290 1.620 13.485 1.780 ;
      RECT 12.290 1.780 12.450 3.280 ;
      RECT 13.030 1.965 13.240 2.395 ;
      RECT 13.485 0.500 13.645 3.280 ;
      RECT 13.890 1.145 14.100 1.575 ;
      RECT 14.395 0.500 14.555 1.690 ;
      RECT 14.395 1.690 15.785 1.850 ;
      RECT 14.395 1.850 14.555 3.280 ;
      RECT 14.740 1.255 14.850 1.465 ;
      RECT 14.740 2.075 14.850 2.285 ;
      RECT 14.850 1.215 15.060 1.505 ;
      RECT 14.850 2.035 15.060 2.325 ;
      RECT 15.060 1.255 15.170 1.465 ;
      RECT 15.060 2.075 15.170 2.285 ;
      RECT 15.375 2.300 15.535 2.350 ;
      RECT 15.375 2.350 16.285 2.510 ;
      RECT 15.375 2.510 15.535 2.560 ;
      RECT 15.785 1.640 15.945 1.900 ;
      RECT 16.285 0.500 16.445 3.280 ;
      RECT 16.660 1.145 16.870 1.575 ;
      RECT 16.660 1.965 16.870 2.395 ;
      RECT 17.140 2.935 17.350 3.225 ;
      RECT 17.165 0.500 17.325 1.690 ;
      RECT 17.165 1.690 18.555 1.850 ;
      RECT 17.165 1.850 17.325 2.935 ;
      RECT 17.165 3.225 17.325 3.280 ;
      RECT 17.510 1.255 17.620 1.465 ;
      RECT 17.510 2.075 17.620 2.285 ;
      RECT 17.620 1.215 17.830 1.505 ;
      RECT 17.620 2.035 17.830 2.325 ;
      RECT 17.830 1.255 17.940 1.465 ;
      RECT 17.830 2.075 17.940 2.285 ;
      RECT 18.145 2.300 18.305 2.350 ;
      RECT 18.145 2.350 18.910 2.510 ;
      RECT 18.145 2.510 18.305 2.560 ;
      RECT 18.555 1.640 18.715 1.900 ;
      RECT 18.910 0.500 19.070 3.280 ;
      RECT 19.395 2.035 19.605 2.325 ;
      RECT 19.420 0.500 19.580 2.035 ;
      RECT 19.420 2.325 19.580 3.280 ;
      RECT 20.655 1.620 21.745 1.780 ;
      RECT 20.655 1.780 20.815 3.280 ;
      RECT 21.355 1.965 21.565 2.395 ;
      RECT 21.720 0.735 21.930 1.025 ;
      RECT 21.745 0.500 21.905 0.735 ;
      RECT 21.745 1.025 21.905 3.280 ;
    LAYER Via1 ;
      RECT 0.180 2.985 0.370 3.175 ;
      RECT 0.435 1.505 0.625 1.695 ;
      RECT 0.945 1.505 1.135 1.695 ;
      RECT 1.345 2.985 1.535 3.175 ;
      RECT 1.855 1.505 2.045 1.695 ;
      RECT 2.220 2.085 2.410 2.275 ;
      RECT 3.745 1.165 3.935 1.355 ;
      RECT 4.220 2.085 4.410 2.275 ;
      RECT 4.730 2.985 4.920 3.175 ;
      RECT 5.995 1.265 6.185 1.455 ;
      RECT 5.995 2.085 6.185 2.275 ;
      RECT 6.475 2.985 6.665 3.175 ;
      RECT 6.955 1.265 7.145 1.455 ;
      RECT 6.955 2.085 7.145 2.275 ;
      RECT 8.765 1.265 8.955 1.455 ;
      RECT 8.765 2.085 8.955 2.275 ;
      RECT 9.725 1.265 9.915 1.455 ;
      RECT 10.585 1.185 10.775 1.375 ;
      RECT 13.040 2.085 13.230 2.275 ;
      RECT 13.900 1.265 14.090 1.455 ;
      RECT 14.860 1.265 15.050 1.455 ;
      RECT 14.860 2.085 15.050 2.275 ;
      RECT 16.670 1.265 16.860 1.455 ;
      RECT 16.670 2.085 16.860 2.275 ;
      RECT 17.150 2.985 17.340 3.175 ;
      RECT 17.630 1.265 17.820 1.455 ;
      RECT 17.630 2.085 17.820 2.275 ;
      RECT 19.405 2.085 19.595 2.275 ;
      RECT 20.065 1.165 20.255 1.355 ;
      RECT 21.365 2.085 21.555 2.275 ;
      RECT 21.730 0.785 21.920 0.975 ;
    LAYER Metal2 ;
      RECT 0.175 2.935 0.375 2.980 ;
      RECT 0.175 2.980 1.340 3.180 ;
      RECT 0.175 3.180 0.375 3.225 ;
      RECT 0.430 0.120 21.725 0.320 ;
      RECT 0.430 0.320 0.630 1.745 ;
      RECT 0.940 1.455 1.140 1.500 ;
      RECT 0.940 1.500 1.850 1.700 ;
      RECT 0.940 1.700 1.140 1.745 ;
      RECT 1.340 2.935 1.540 3.225 ;
      RECT 1.850 1.455 2.050 1.745 ;
      RECT 2.215 2.035 2.415 3.460 ;
      RECT 2.215 3.460 4.725 3.660 ;
      RECT 3.740 1.115 3.940 1.260 ;
      RECT 3.740 1.260 5.990 1.460 ;
      RECT 4.215 2.035 4.415 2.080 ;
      RECT 4.215 2.080 6.470 2.280 ;
      RECT 4.215 2.280 4.415 2.325 ;
      RECT 4.725 2.935 4.925 3.660 ;
      RECT 5.990 1.215 6.190 1.505 ;
      RECT 5.990 2.035 6.190 2.080 ;
      RECT 5.990 2.280 6.190 2.325 ;
      RECT 6.470 1.260 8.760 1.460 ;
      RECT 6.470 1.460 6.670 2.280 ;
      RECT 6.470 2.935 6.670 3.460 ;
      RECT 6.470 3.460 13.035 3.660 ;
      RECT 6.950 1.215 7.150 1.260 ;
      RECT 6.950 1.460 7.150 1.505 ;
      RECT 6.950 2.035 7.150 2.080 ;
      RECT 6.950 2.080 9.240 2.280 ;
      RECT 6.950 2.280 7.150 2.325 ;
      RECT 8.760 1.215 8.960 1.505 ;
      RECT 8.760 2.035 8.960 2.080 ;
      RECT 8.760 2.280 8.960 2.325 ;
      RECT 9.240 1.260 9.720 1.460 ;
      RECT 9.240 1.460 9.440 2.280 ;
      RECT 9.720 1.215 9.920 1.505 ;
      RECT 10.580 0.540 13.465 0.740 ;
      RECT 10.580 0.740 10.780 1.425 ;
      RECT 13.035 2.035 13.235 3.660 ;
      RECT 13.465 0.540 13.665 3.460 ;
      RECT 13.465 3.460 21.360 3.660 ;
      RECT 13.895 1.215 14.095 1.460 ;
      RECT 13.895 1.460 14.095 1.505 ;
      RECT 14.095 1.260 14.575 1.460 ;
      RECT 14.375 1.460 14.575 2.080 ;
      RECT 14.375 2.080 16.665 2.280 ;
      RECT 14.855 1.215 15.055 1.260 ;
      RECT 14.855 1.260 17.145 1.460 ;
      RECT 14.855 1.460 15.055 1.505 ;
      RECT 14.855 2.035 15.055 2.080 ;
      RECT 14.855 2.280 15.055 2.325 ;
      RECT 16.665 1.215 16.865 1.260 ;
      RECT 16.665 1.460 16.865 1.505 ;
      RECT 16.665 2.035 16.865 2.325 ;
      RECT 17.145 1.260 17.345 2.080 ;
      RECT 17.145 2.080 19.400 2.280 ;
      RECT 17.145 2.935 17.345 3.460 ;
      RECT 17.625 1.215 17.825 1.260 ;
      RECT 17.625 1.260 17.825 1.505 ;
      RECT 17.625 2.035 17.825 2.080 ;
      RECT 17.625 2.280 17.825 2.325 ;
      RECT 17.825 1.260 20.060 1.460 ;
      RECT 19.400 2.035 19.600 2.325 ;
      RECT 20.060 1.115 20.260 1.460 ;
      RECT 21.360 2.035 21.560 3.660 ;
      RECT 21.725 0.120 21.925 1.025 ;
  END
END sec_ckmux2_1

MACRO sec_dly10_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sec_dly10_1 0 0 ;
  SIZE 10.080 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.850 1.115 1.070 1.825 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1439 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.490 0.500 9.710 3.280 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 10.080 4.000 ;
        RECT 1.135 3.020 1.295 3.560 ;
        RECT 3.035 3.020 3.195 3.560 ;
        RECT 4.935 3.020 5.095 3.560 ;
        RECT 6.835 3.020 6.995 3.560 ;
        RECT 8.735 3.020 8.895 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 10.080 0.220 ;
        RECT 1.135 0.220 1.295 0.760 ;
        RECT 3.035 0.220 3.195 0.760 ;
        RECT 4.935 0.220 5.095 0.760 ;
        RECT 6.835 0.220 6.995 0.760 ;
        RECT 8.735 0.220 8.895 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.510 0.500 0.670 2.080 ;
      RECT 0.510 2.080 0.670 3.280 ;
      RECT 0.670 2.080 1.475 2.240 ;
      RECT 1.475 1.280 1.635 2.240 ;
      RECT 1.845 0.500 2.005 1.680 ;
      RECT 1.845 1.680 2.695 1.840 ;
      RECT 1.845 1.840 2.005 3.280 ;
      RECT 2.355 0.500 2.515 1.440 ;
      RECT 2.355 2.080 3.535 2.240 ;
      RECT 2.355 2.240 2.515 3.280 ;
      RECT 2.515 1.280 3.375 1.440 ;
      RECT 2.695 1.630 2.855 1.890 ;
      RECT 3.375 1.280 3.535 2.080 ;
      RECT 3.745 0.500 3.905 1.680 ;
      RECT 3.745 1.680 4.595 1.840 ;
      RECT 3.745 1.840 3.905 3.280 ;
      RECT 4.255 0.500 4.415 1.440 ;
      RECT 4.255 2.080 5.435 2.240 ;
      RECT 4.255 2.240 4.415 3.280 ;
      RECT 4.415 1.280 5.275 1.440 ;
      RECT 4.595 1.630 4.755 1.890 ;
      RECT 5.275 1.280 5.435 2.080 ;
      RECT 5.645 0.500 5.805 1.680 ;
      RECT 5.645 1.680 6.495 1.840 ;
      RECT 5.645 1.840 5.805 3.280 ;
      RECT 6.155 0.500 6.315 1.440 ;
      RECT 6.155 2.080 7.335 2.240 ;
      RECT 6.155 2.240 6.315 3.280 ;
      RECT 6.315 1.280 7.175 1.440 ;
      RECT 6.495 1.630 6.655 1.890 ;
      RECT 7.175 1.280 7.335 2.080 ;
      RECT 7.545 0.500 7.705 1.680 ;
      RECT 7.545 1.680 8.395 1.840 ;
      RECT 7.545 1.840 7.705 3.280 ;
      RECT 8.055 0.500 8.215 1.440 ;
      RECT 8.055 2.080 9.150 2.240 ;
      RECT 8.055 2.240 8.215 3.280 ;
      RECT 8.215 1.280 8.990 1.440 ;
      RECT 8.395 1.630 8.555 1.890 ;
      RECT 8.990 1.280 9.150 2.080 ;
  END
END sec_dly10_1

MACRO sec_dly6_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sec_dly6_1 0 0 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.850 1.115 1.070 1.825 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0695 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.650 0.500 5.870 3.280 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
        RECT 1.135 3.020 1.295 3.560 ;
        RECT 3.035 3.020 3.195 3.560 ;
        RECT 4.935 3.020 5.095 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
        RECT 1.135 0.220 1.295 0.760 ;
        RECT 3.035 0.220 3.195 0.760 ;
        RECT 4.935 0.220 5.095 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.510 0.500 0.670 2.080 ;
      RECT 0.510 2.080 0.670 3.280 ;
      RECT 0.670 2.080 1.475 2.240 ;
      RECT 1.475 1.280 1.635 2.240 ;
      RECT 1.845 0.500 2.005 1.680 ;
      RECT 1.845 1.680 2.695 1.840 ;
      RECT 1.845 1.840 2.005 3.280 ;
      RECT 2.355 0.500 2.515 1.440 ;
      RECT 2.355 2.080 3.535 2.240 ;
      RECT 2.355 2.240 2.515 3.280 ;
      RECT 2.515 1.280 3.375 1.440 ;
      RECT 2.695 1.630 2.855 1.890 ;
      RECT 3.375 1.280 3.535 2.080 ;
      RECT 3.745 0.500 3.905 1.680 ;
      RECT 3.745 1.680 4.595 1.840 ;
      RECT 3.745 1.840 3.905 3.280 ;
      RECT 4.255 0.500 4.415 1.440 ;
      RECT 4.255 2.080 5.350 2.240 ;
      RECT 4.255 2.240 4.415 3.280 ;
      RECT 4.415 1.280 5.190 1.440 ;
      RECT 4.595 1.630 4.755 1.890 ;
      RECT 5.190 1.280 5.350 2.080 ;
  END
END sec_dly6_1

MACRO sec_dly8_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sec_dly8_1 0 0 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.850 1.115 1.070 1.825 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1067 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.570 0.500 7.790 3.280 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
        RECT 1.135 3.020 1.295 3.560 ;
        RECT 3.035 3.020 3.195 3.560 ;
        RECT 4.935 3.020 5.095 3.560 ;
        RECT 6.835 3.020 6.995 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
        RECT 1.135 0.220 1.295 0.760 ;
        RECT 3.035 0.220 3.195 0.760 ;
        RECT 4.935 0.220 5.095 0.760 ;
        RECT 6.835 0.220 6.995 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.510 0.500 0.670 2.080 ;
      RECT 0.510 2.080 0.670 3.280 ;
      RECT 0.670 2.080 1.475 2.240 ;
      RECT 1.475 1.280 1.635 2.240 ;
      RECT 1.845 0.500 2.005 1.680 ;
      RECT 1.845 1.680 2.695 1.840 ;
      RECT 1.845 1.840 2.005 3.280 ;
      RECT 2.355 0.500 2.515 1.440 ;
      RECT 2.355 2.080 3.535 2.240 ;
      RECT 2.355 2.240 2.515 3.280 ;
      RECT 2.515 1.280 3.375 1.440 ;
      RECT 2.695 1.630 2.855 1.890 ;
      RECT 3.375 1.280 3.535 2.080 ;
      RECT 3.745 0.500 3.905 1.680 ;
      RECT 3.745 1.680 4.595 1.840 ;
      RECT 3.745 1.840 3.905 3.280 ;
      RECT 4.255 0.500 4.415 1.440 ;
      RECT 4.255 2.080 5.435 2.240 ;
      RECT 4.255 2.240 4.415 3.280 ;
      RECT 4.415 1.280 5.275 1.440 ;
      RECT 4.595 1.630 4.755 1.890 ;
      RECT 5.275 1.280 5.435 2.080 ;
      RECT 5.645 0.500 5.805 1.680 ;
      RECT 5.645 1.680 6.495 1.840 ;
      RECT 5.645 1.840 5.805 3.280 ;
      RECT 6.155 0.500 6.315 1.440 ;
      RECT 6.155 2.080 7.250 2.240 ;
      RECT 6.155 2.240 6.315 3.280 ;
      RECT 6.315 1.280 7.090 1.440 ;
      RECT 6.495 1.630 6.655 1.890 ;
      RECT 7.090 1.280 7.250 2.080 ;
  END
END sec_dly8_1

MACRO sec_tglat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sec_tglat_1 0 0 ;
  SIZE 7.200 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6441 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.290 0.500 2.510 3.280 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.850 1.115 1.070 1.825 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7410 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.610 0.500 6.830 3.280 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.200 4.000 ;
        RECT 1.135 2.680 1.295 3.560 ;
        RECT 4.975 2.900 5.135 3.560 ;
        RECT 5.995 2.420 6.155 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.200 0.220 ;
        RECT 1.135 0.220 1.295 0.880 ;
        RECT 4.975 0.220 5.135 0.880 ;
        RECT 5.995 0.220 6.155 1.120 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.500 0.560 2.040 ;
      RECT 0.400 2.040 1.245 2.200 ;
      RECT 0.400 2.200 0.560 3.280 ;
      RECT 1.245 1.975 1.455 2.265 ;
      RECT 1.620 1.215 1.830 1.505 ;
      RECT 1.645 0.500 1.805 1.215 ;
      RECT 1.645 1.505 1.805 3.280 ;
      RECT 2.775 1.145 2.985 1.575 ;
      RECT 2.775 1.905 2.985 2.335 ;
      RECT 3.255 0.695 3.465 0.985 ;
      RECT 3.280 0.500 3.440 0.695 ;
      RECT 3.280 0.985 3.440 3.280 ;
      RECT 3.735 1.965 3.945 2.395 ;
      RECT 4.240 0.500 4.400 3.280 ;
      RECT 4.820 1.990 4.980 2.040 ;
      RECT 4.820 2.040 6.250 2.200 ;
      RECT 4.820 2.200 4.980 2.250 ;
      RECT 5.085 1.145 5.295 1.575 ;
      RECT 5.485 0.500 5.645 2.040 ;
      RECT 5.485 2.200 5.645 3.280 ;
      RECT 6.250 1.990 6.410 2.250 ;
    LAYER Via1 ;
      RECT 1.255 2.025 1.445 2.215 ;
      RECT 1.630 1.265 1.820 1.455 ;
      RECT 2.785 1.265 2.975 1.455 ;
      RECT 2.785 2.025 2.975 2.215 ;
      RECT 3.265 0.745 3.455 0.935 ;
      RECT 3.745 2.085 3.935 2.275 ;
      RECT 5.095 1.265 5.285 1.455 ;
    LAYER Metal2 ;
      RECT 1.250 1.975 1.450 2.020 ;
      RECT 1.250 2.020 2.780 2.220 ;
      RECT 1.250 2.220 1.450 2.265 ;
      RECT 1.625 1.215 1.825 1.260 ;
      RECT 1.625 1.260 3.260 1.460 ;
      RECT 1.625 1.460 1.825 1.505 ;
      RECT 2.780 1.215 2.980 1.260 ;
      RECT 2.780 1.460 2.980 1.505 ;
      RECT 2.780 1.975 2.980 2.265 ;
      RECT 3.260 0.695 3.460 0.940 ;
      RECT 3.260 0.940 3.460 0.985 ;
      RECT 3.260 1.260 3.460 2.080 ;
      RECT 3.260 2.080 3.740 2.280 ;
      RECT 3.460 0.740 5.090 0.940 ;
      RECT 3.740 2.035 3.940 2.325 ;
      RECT 5.090 0.740 5.290 1.505 ;
  END
END sec_tglat_1

MACRO sec_xor2c_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sec_xor2c_1 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.370 1.100 0.590 1.840 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.330 1.100 1.550 1.840 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.850 1.100 1.070 1.840 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.290 1.100 2.510 1.840 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.210 0.500 1.370 0.910 ;
        RECT 1.370 0.750 2.030 0.910 ;
        RECT 1.720 2.200 2.030 2.700 ;
        RECT 1.720 2.700 1.880 3.280 ;
        RECT 1.810 0.910 2.030 2.200 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
        RECT 0.700 2.200 0.860 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.190 0.220 0.350 0.910 ;
        RECT 2.230 0.220 2.390 0.910 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.165 2.835 0.375 3.125 ;
      RECT 0.190 2.200 0.350 2.835 ;
      RECT 0.190 3.125 0.350 3.280 ;
      RECT 2.205 2.835 2.415 3.125 ;
      RECT 2.230 2.200 2.390 2.835 ;
      RECT 2.230 3.125 2.390 3.280 ;
    LAYER Via1 ;
      RECT 0.175 2.885 0.365 3.075 ;
      RECT 2.215 2.885 2.405 3.075 ;
    LAYER Metal2 ;
      RECT 0.170 2.835 0.370 2.880 ;
      RECT 0.170 2.880 2.210 3.080 ;
      RECT 0.170 3.080 0.370 3.125 ;
      RECT 2.210 2.835 2.410 3.125 ;
  END
END sec_xor2c_1

END LIBRARY
