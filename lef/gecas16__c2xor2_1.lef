# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__c2xor2_1
  CLASS CORE ;
  FOREIGN gecas16__c2xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.965 1.705 1.135 1.785 ;
        RECT 0.965 1.785 1.235 2.295 ;
        RECT 4.795 1.705 4.965 2.295 ;
      LAYER met1 ;
        RECT 0.905 2.095 1.195 2.140 ;
        RECT 0.905 2.140 5.025 2.280 ;
        RECT 0.905 2.280 1.195 2.325 ;
        RECT 4.735 2.095 5.025 2.140 ;
        RECT 4.735 2.280 5.025 2.325 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.405 1.445 2.615 1.955 ;
        RECT 2.405 1.955 2.575 2.035 ;
        RECT 3.355 1.445 3.525 2.035 ;
      LAYER met1 ;
        RECT 2.345 1.415 2.635 1.460 ;
        RECT 2.345 1.460 3.585 1.600 ;
        RECT 2.345 1.600 2.635 1.645 ;
        RECT 3.295 1.415 3.585 1.460 ;
        RECT 3.295 1.600 3.585 1.645 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.705 1.615 1.785 ;
        RECT 1.445 1.785 1.695 2.035 ;
        RECT 1.525 2.035 1.695 2.295 ;
        RECT 3.835 1.705 4.005 2.035 ;
      LAYER met1 ;
        RECT 1.385 1.755 1.675 1.800 ;
        RECT 1.385 1.800 4.065 1.940 ;
        RECT 1.385 1.940 1.675 1.985 ;
        RECT 3.775 1.755 4.065 1.800 ;
        RECT 3.775 1.940 4.065 1.985 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.925 1.105 2.095 1.445 ;
        RECT 1.925 1.445 2.155 1.955 ;
        RECT 1.925 1.955 2.095 2.035 ;
        RECT 4.315 1.105 4.485 2.035 ;
      LAYER met1 ;
        RECT 1.865 1.075 2.155 1.120 ;
        RECT 1.865 1.120 4.545 1.260 ;
        RECT 1.865 1.260 2.155 1.305 ;
        RECT 4.255 1.075 4.545 1.120 ;
        RECT 4.255 1.260 4.545 1.305 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.465 2.155 2.625 ;
        RECT 1.985 2.625 2.225 2.955 ;
        RECT 1.985 2.955 2.155 2.975 ;
    END
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.485 1.705 0.655 1.785 ;
        RECT 0.485 1.785 0.775 2.035 ;
        RECT 0.605 2.035 0.775 2.295 ;
    END
  END CB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.685 0.100 1.855 0.645 ;
        RECT 4.075 0.100 4.245 0.645 ;
      LAYER met1 ;
        RECT 0.000 -0.480 5.980 0.480 ;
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
        RECT -0.190 2.450 6.170 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 2.270 4.695 2.440 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 5.980 5.920 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.315 0.440 0.645 ;
        RECT 0.145 0.645 0.315 4.695 ;
        RECT 0.145 4.695 0.440 5.025 ;
        RECT 1.570 2.465 1.740 2.955 ;
      LAYER met1 ;
        RECT 0.085 2.435 0.375 2.480 ;
        RECT 0.085 2.480 1.800 2.620 ;
        RECT 0.085 2.620 0.375 2.665 ;
        RECT 1.510 2.435 1.800 2.480 ;
        RECT 1.510 2.620 1.800 2.665 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.485 2.625 0.655 2.705 ;
        RECT 0.485 2.705 1.400 2.875 ;
        RECT 0.485 2.875 0.655 2.955 ;
        RECT 1.230 2.875 1.400 5.025 ;
        RECT 5.490 0.315 5.835 0.645 ;
        RECT 5.665 0.645 5.835 4.675 ;
      LAYER met1 ;
        RECT 1.170 3.455 1.460 3.500 ;
        RECT 1.170 3.500 5.895 3.640 ;
        RECT 1.170 3.640 1.460 3.685 ;
        RECT 5.605 3.455 5.895 3.500 ;
        RECT 5.605 3.640 5.895 3.685 ;
    END
  END X_N
  OBS
    LAYER li1 ;
      RECT 0.700 4.165 0.870 5.025 ;
      RECT 0.725 0.315 0.895 0.935 ;
      RECT 1.750 4.165 1.920 5.025 ;
      RECT 2.620 0.315 2.790 0.935 ;
      RECT 3.140 0.315 3.310 0.935 ;
      RECT 5.035 0.315 5.205 0.935 ;
    LAYER met1 ;
      RECT 0.640 4.135 0.930 4.180 ;
      RECT 0.640 4.180 1.980 4.320 ;
      RECT 0.640 4.320 0.930 4.365 ;
      RECT 0.665 0.735 0.955 0.780 ;
      RECT 0.665 0.780 2.850 0.920 ;
      RECT 0.665 0.920 0.955 0.965 ;
      RECT 1.690 4.135 1.980 4.180 ;
      RECT 1.690 4.320 1.980 4.365 ;
      RECT 2.560 0.735 2.850 0.780 ;
      RECT 2.560 0.920 2.850 0.965 ;
      RECT 3.080 0.735 3.370 0.780 ;
      RECT 3.080 0.780 5.265 0.920 ;
      RECT 3.080 0.920 3.370 0.965 ;
      RECT 4.975 0.735 5.265 0.780 ;
      RECT 4.975 0.920 5.265 0.965 ;
  END
END gecas16__c2xor2_1

END LIBRARY
