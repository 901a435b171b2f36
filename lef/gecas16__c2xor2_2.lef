# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__c2xor2_2
  CLASS CORE ;
  FOREIGN gecas16__c2xor2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.500 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.015 1.705 1.185 2.295 ;
        RECT 4.845 1.705 5.015 2.295 ;
        RECT 6.485 1.705 6.655 1.785 ;
        RECT 6.485 1.785 6.755 2.295 ;
        RECT 10.315 1.705 10.485 2.295 ;
      LAYER met1 ;
        RECT 0.955 2.095 1.245 2.140 ;
        RECT 0.955 2.140 10.545 2.280 ;
        RECT 0.955 2.280 1.245 2.325 ;
        RECT 4.785 2.095 5.075 2.140 ;
        RECT 4.785 2.280 5.075 2.325 ;
        RECT 6.425 2.095 6.715 2.140 ;
        RECT 6.425 2.280 6.715 2.325 ;
        RECT 10.255 2.095 10.545 2.140 ;
        RECT 10.255 2.280 10.545 2.325 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.455 1.445 2.625 2.035 ;
        RECT 3.405 1.445 3.575 2.035 ;
        RECT 7.925 1.445 8.135 1.955 ;
        RECT 7.925 1.955 8.095 2.035 ;
        RECT 8.875 1.445 9.045 2.035 ;
      LAYER met1 ;
        RECT 2.395 1.415 2.685 1.460 ;
        RECT 2.395 1.460 9.105 1.600 ;
        RECT 2.395 1.600 2.685 1.645 ;
        RECT 3.345 1.415 3.635 1.460 ;
        RECT 3.345 1.600 3.635 1.645 ;
        RECT 7.865 1.415 8.155 1.460 ;
        RECT 7.865 1.600 8.155 1.645 ;
        RECT 8.815 1.415 9.105 1.460 ;
        RECT 8.815 1.600 9.105 1.645 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.975 1.705 2.145 2.035 ;
        RECT 4.365 1.705 4.535 2.035 ;
        RECT 6.965 1.705 7.135 1.785 ;
        RECT 6.965 1.785 7.215 2.035 ;
        RECT 7.045 2.035 7.215 2.295 ;
        RECT 9.355 1.705 9.525 2.035 ;
      LAYER met1 ;
        RECT 1.915 1.755 2.205 1.800 ;
        RECT 1.915 1.800 9.585 1.940 ;
        RECT 1.915 1.940 2.205 1.985 ;
        RECT 4.305 1.755 4.595 1.800 ;
        RECT 4.305 1.940 4.595 1.985 ;
        RECT 6.905 1.755 7.195 1.800 ;
        RECT 6.905 1.940 7.195 1.985 ;
        RECT 9.295 1.755 9.585 1.800 ;
        RECT 9.295 1.940 9.585 1.985 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.495 1.105 1.665 2.035 ;
        RECT 3.885 1.105 4.055 2.035 ;
        RECT 7.445 1.105 7.615 1.445 ;
        RECT 7.445 1.445 7.675 1.955 ;
        RECT 7.445 1.955 7.615 2.035 ;
        RECT 9.835 1.105 10.005 2.035 ;
      LAYER met1 ;
        RECT 1.435 1.075 1.725 1.120 ;
        RECT 1.435 1.120 10.065 1.260 ;
        RECT 1.435 1.260 1.725 1.305 ;
        RECT 3.825 1.075 4.115 1.120 ;
        RECT 3.825 1.260 4.115 1.305 ;
        RECT 7.385 1.075 7.675 1.120 ;
        RECT 7.385 1.260 7.675 1.305 ;
        RECT 9.775 1.075 10.065 1.120 ;
        RECT 9.775 1.260 10.065 1.305 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.755 2.625 3.925 2.975 ;
        RECT 7.505 2.465 7.675 2.625 ;
        RECT 7.505 2.625 7.745 2.975 ;
      LAYER met1 ;
        RECT 3.695 2.775 3.985 2.820 ;
        RECT 3.695 2.820 7.805 2.960 ;
        RECT 3.695 2.960 3.985 3.005 ;
        RECT 7.515 2.775 7.805 2.820 ;
        RECT 7.515 2.960 7.805 3.005 ;
    END
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.325 1.705 5.495 2.035 ;
        RECT 6.005 1.705 6.175 1.785 ;
        RECT 6.005 1.785 6.295 2.035 ;
        RECT 6.125 2.035 6.295 2.295 ;
    END
  END CB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.735 0.100 1.905 0.645 ;
        RECT 4.125 0.100 4.295 0.645 ;
        RECT 7.205 0.100 7.375 0.645 ;
        RECT 9.595 0.100 9.765 0.645 ;
      LAYER met1 ;
        RECT 0.000 -0.480 11.500 0.480 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.450 11.690 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 3.540 4.695 3.710 5.340 ;
        RECT 7.790 4.695 7.960 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 11.500 5.920 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.240 2.465 4.410 2.955 ;
        RECT 5.665 0.315 5.835 5.025 ;
        RECT 7.090 2.465 7.260 2.955 ;
      LAYER met1 ;
        RECT 4.180 2.435 4.470 2.480 ;
        RECT 4.180 2.480 7.320 2.620 ;
        RECT 4.180 2.620 4.470 2.665 ;
        RECT 5.605 2.435 5.895 2.480 ;
        RECT 5.605 2.620 5.895 2.665 ;
        RECT 7.030 2.435 7.320 2.480 ;
        RECT 7.030 2.620 7.320 2.665 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.315 0.490 0.645 ;
        RECT 0.145 0.645 0.315 4.675 ;
        RECT 4.580 2.705 5.495 2.875 ;
        RECT 4.580 2.875 4.750 5.025 ;
        RECT 5.325 2.625 5.495 2.705 ;
        RECT 5.325 2.875 5.495 2.955 ;
        RECT 6.005 2.625 6.175 2.705 ;
        RECT 6.005 2.705 6.920 2.875 ;
        RECT 6.005 2.875 6.175 2.955 ;
        RECT 6.750 2.875 6.920 5.025 ;
        RECT 11.010 0.315 11.355 0.645 ;
        RECT 11.185 0.645 11.355 4.675 ;
      LAYER met1 ;
        RECT 0.085 3.455 0.375 3.500 ;
        RECT 0.085 3.500 11.415 3.640 ;
        RECT 0.085 3.640 0.375 3.685 ;
        RECT 4.520 3.455 4.810 3.500 ;
        RECT 4.520 3.640 4.810 3.685 ;
        RECT 6.690 3.455 6.980 3.500 ;
        RECT 6.690 3.640 6.980 3.685 ;
        RECT 11.125 3.455 11.415 3.500 ;
        RECT 11.125 3.640 11.415 3.685 ;
    END
  END X_N
  OBS
    LAYER li1 ;
      RECT 0.775 0.315 0.945 0.935 ;
      RECT 2.670 0.315 2.840 0.935 ;
      RECT 3.190 0.315 3.360 0.935 ;
      RECT 4.060 4.165 4.230 5.025 ;
      RECT 5.085 0.315 5.255 0.935 ;
      RECT 5.110 4.165 5.280 5.025 ;
      RECT 6.220 4.165 6.390 5.025 ;
      RECT 6.245 0.315 6.415 0.935 ;
      RECT 7.270 4.165 7.440 5.025 ;
      RECT 8.140 0.315 8.310 0.935 ;
      RECT 8.660 0.315 8.830 0.935 ;
      RECT 10.555 0.315 10.725 0.935 ;
    LAYER met1 ;
      RECT 0.715 0.735 1.005 0.780 ;
      RECT 0.715 0.780 2.900 0.920 ;
      RECT 0.715 0.920 1.005 0.965 ;
      RECT 2.610 0.735 2.900 0.780 ;
      RECT 2.610 0.920 2.900 0.965 ;
      RECT 3.130 0.735 3.420 0.780 ;
      RECT 3.130 0.780 5.315 0.920 ;
      RECT 3.130 0.920 3.420 0.965 ;
      RECT 4.000 4.135 4.290 4.180 ;
      RECT 4.000 4.180 5.340 4.320 ;
      RECT 4.000 4.320 4.290 4.365 ;
      RECT 5.025 0.735 5.315 0.780 ;
      RECT 5.025 0.920 5.315 0.965 ;
      RECT 5.050 4.135 5.340 4.180 ;
      RECT 5.050 4.320 5.340 4.365 ;
      RECT 6.160 4.135 6.450 4.180 ;
      RECT 6.160 4.180 7.500 4.320 ;
      RECT 6.160 4.320 6.450 4.365 ;
      RECT 6.185 0.735 6.475 0.780 ;
      RECT 6.185 0.780 8.370 0.920 ;
      RECT 6.185 0.920 6.475 0.965 ;
      RECT 7.210 4.135 7.500 4.180 ;
      RECT 7.210 4.320 7.500 4.365 ;
      RECT 8.080 0.735 8.370 0.780 ;
      RECT 8.080 0.920 8.370 0.965 ;
      RECT 8.600 0.735 8.890 0.780 ;
      RECT 8.600 0.780 10.785 0.920 ;
      RECT 8.600 0.920 8.890 0.965 ;
      RECT 10.495 0.735 10.785 0.780 ;
      RECT 10.495 0.920 10.785 0.965 ;
  END
END gecas16__c2xor2_2

END LIBRARY
