# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__c2nor2_2
  CLASS CORE ;
  FOREIGN gecas16__c2nor2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.705 1.005 2.035 ;
        RECT 0.605 2.035 0.775 4.335 ;
        RECT 2.635 1.705 2.805 4.335 ;
      LAYER met1 ;
        RECT 0.545 4.135 0.835 4.180 ;
        RECT 0.545 4.180 2.865 4.320 ;
        RECT 0.545 4.320 0.835 4.365 ;
        RECT 2.575 4.135 2.865 4.180 ;
        RECT 2.575 4.320 2.865 4.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.625 0.325 2.955 ;
        RECT 0.145 2.955 0.315 3.995 ;
        RECT 2.215 2.625 2.385 3.995 ;
      LAYER met1 ;
        RECT 0.085 3.795 0.375 3.840 ;
        RECT 0.085 3.840 2.445 3.980 ;
        RECT 0.085 3.980 0.375 4.025 ;
        RECT 2.155 3.795 2.445 3.840 ;
        RECT 2.155 3.980 2.445 4.025 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.625 1.435 2.955 ;
        RECT 1.065 2.955 1.235 3.655 ;
    END
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.785 1.705 2.155 2.035 ;
        RECT 1.985 2.035 2.155 2.295 ;
    END
  END CB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.625 0.100 0.795 0.645 ;
        RECT 2.425 0.100 2.595 0.645 ;
      LAYER met1 ;
        RECT 0.000 -0.480 3.220 0.480 ;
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
        RECT -0.190 2.450 3.410 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.205 4.695 0.375 5.340 ;
        RECT 2.845 4.695 3.015 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 3.220 5.920 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.365 1.695 1.535 ;
        RECT 1.445 1.535 1.615 2.245 ;
        RECT 1.445 2.245 1.775 2.415 ;
        RECT 1.525 0.315 1.695 1.365 ;
        RECT 1.525 3.145 1.775 3.315 ;
        RECT 1.525 3.315 1.695 5.025 ;
        RECT 1.605 2.415 1.775 3.145 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.205 0.315 0.375 1.365 ;
      RECT 0.205 1.365 1.275 1.535 ;
      RECT 1.105 0.315 1.275 1.365 ;
      RECT 1.945 0.315 2.115 1.365 ;
      RECT 1.945 1.365 3.015 1.535 ;
      RECT 2.845 0.315 3.015 1.365 ;
  END
END gecas16__c2nor2_2

END LIBRARY
