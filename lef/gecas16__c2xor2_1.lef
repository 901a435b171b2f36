# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__c2xor2_1
  CLASS CORE ;
  FOREIGN gecas16__c2xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.720 2.125 3.670 2.295 ;
        RECT 2.445 2.295 2.615 2.635 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.860 2.465 4.750 2.635 ;
        RECT 3.825 2.635 3.995 2.975 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.445 2.155 1.785 ;
        RECT 1.985 1.785 2.620 1.955 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.850 1.785 4.455 1.955 ;
        RECT 4.285 1.445 4.455 1.785 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.800 2.625 2.155 2.955 ;
        RECT 1.985 2.465 2.155 2.625 ;
        RECT 1.985 2.955 2.155 2.975 ;
    END
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.785 0.895 2.035 ;
        RECT 0.605 2.035 0.775 2.295 ;
        RECT 0.725 1.705 0.895 1.785 ;
    END
  END CB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 2.370 0.100 2.540 0.645 ;
        RECT 3.930 0.100 4.100 0.645 ;
      LAYER met1 ;
        RECT 0.000 -0.480 5.060 0.480 ;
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
        RECT -0.190 2.450 5.250 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 2.010 4.695 2.180 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 5.060 5.920 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.485 2.625 0.655 2.705 ;
        RECT 0.485 2.705 1.235 2.875 ;
        RECT 0.485 2.875 0.655 2.955 ;
        RECT 1.065 0.315 1.285 0.645 ;
        RECT 1.065 0.645 1.235 2.705 ;
        RECT 1.065 2.875 1.235 4.695 ;
        RECT 1.065 4.695 1.285 5.025 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 2.215 0.435 2.385 ;
        RECT 0.145 0.315 0.345 0.645 ;
        RECT 0.145 0.645 0.315 2.215 ;
        RECT 0.145 2.385 0.315 4.695 ;
        RECT 0.145 4.695 0.345 5.025 ;
    END
  END X_N
  OBS
    LAYER li1 ;
      RECT 0.595 0.315 0.765 0.935 ;
      RECT 0.595 4.165 0.765 5.025 ;
      RECT 1.560 0.315 1.730 1.275 ;
      RECT 1.560 4.165 1.730 5.025 ;
      RECT 3.150 0.315 3.320 0.935 ;
      RECT 4.710 0.315 4.880 1.275 ;
    LAYER met1 ;
      RECT 0.535 0.735 0.825 0.780 ;
      RECT 0.535 0.780 3.380 0.920 ;
      RECT 0.535 0.920 0.825 0.965 ;
      RECT 0.535 4.135 0.825 4.180 ;
      RECT 0.535 4.180 1.790 4.320 ;
      RECT 0.535 4.320 0.825 4.365 ;
      RECT 1.500 1.075 1.790 1.120 ;
      RECT 1.500 1.120 4.940 1.260 ;
      RECT 1.500 1.260 1.790 1.305 ;
      RECT 1.500 4.135 1.790 4.180 ;
      RECT 1.500 4.320 1.790 4.365 ;
      RECT 3.090 0.735 3.380 0.780 ;
      RECT 3.090 0.920 3.380 0.965 ;
      RECT 4.650 1.075 4.940 1.120 ;
      RECT 4.650 1.260 4.940 1.305 ;
  END
END gecas16__c2xor2_1

END LIBRARY
