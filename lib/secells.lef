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
