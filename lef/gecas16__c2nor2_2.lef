# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__c2nor2_2
  CLASS CORE ;
  FOREIGN gecas16__c2nor2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.125 1.235 2.165 ;
        RECT 1.065 2.165 1.335 2.635 ;
        RECT 1.165 2.635 1.335 4.335 ;
        RECT 3.285 2.625 3.455 4.335 ;
      LAYER met1 ;
        RECT 1.105 4.135 1.395 4.180 ;
        RECT 1.105 4.180 3.515 4.320 ;
        RECT 1.105 4.320 1.395 4.365 ;
        RECT 3.225 4.135 3.515 4.180 ;
        RECT 3.225 4.320 3.515 4.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.685 2.625 0.855 3.995 ;
        RECT 2.805 2.165 3.075 2.635 ;
        RECT 2.805 2.635 2.975 3.995 ;
        RECT 2.905 2.125 3.075 2.165 ;
      LAYER met1 ;
        RECT 0.625 3.795 0.915 3.840 ;
        RECT 0.625 3.840 3.035 3.980 ;
        RECT 0.625 3.980 0.915 4.025 ;
        RECT 2.745 3.795 3.035 3.840 ;
        RECT 2.745 3.980 3.035 4.025 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.325 2.625 2.615 2.955 ;
        RECT 2.445 2.465 2.615 2.625 ;
        RECT 2.445 2.955 2.615 2.975 ;
    END
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.325 1.705 2.495 1.785 ;
        RECT 2.325 1.785 2.615 2.035 ;
        RECT 2.445 2.035 2.615 2.295 ;
    END
  END CB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.925 0.100 1.095 0.645 ;
        RECT 3.045 0.100 3.215 0.645 ;
      LAYER met1 ;
        RECT 0.000 -0.480 4.140 0.480 ;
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
        RECT -0.190 2.450 4.330 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.470 4.695 0.640 5.340 ;
        RECT 3.500 4.695 3.670 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 4.140 5.920 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.315 2.155 5.025 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.470 0.315 0.640 1.365 ;
      RECT 0.470 1.365 1.575 1.535 ;
      RECT 1.405 0.315 1.575 1.365 ;
      RECT 2.565 0.315 2.735 1.365 ;
      RECT 2.565 1.365 3.670 1.535 ;
      RECT 3.500 0.315 3.670 1.365 ;
  END
END gecas16__c2nor2_2

END LIBRARY
