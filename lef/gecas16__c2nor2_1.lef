# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__c2nor2_1
  CLASS CORE ;
  FOREIGN gecas16__c2nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.785 2.245 1.235 2.415 ;
        RECT 1.065 2.415 1.235 3.655 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.515 2.625 1.695 2.955 ;
        RECT 1.525 2.465 1.695 2.625 ;
        RECT 1.525 2.955 1.695 2.975 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.425 2.625 0.775 2.955 ;
        RECT 0.605 2.955 0.775 3.655 ;
    END
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.425 1.705 0.595 1.785 ;
        RECT 0.425 1.785 1.695 1.955 ;
        RECT 0.425 1.955 0.595 2.035 ;
        RECT 1.525 1.955 1.695 2.295 ;
    END
  END CB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.075 0.100 1.245 0.645 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.840 0.480 ;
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
        RECT -0.190 2.450 2.030 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.495 4.695 1.665 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.840 5.920 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.365 0.315 1.535 ;
        RECT 0.085 1.535 0.255 3.145 ;
        RECT 0.085 3.145 0.315 3.315 ;
        RECT 0.145 0.315 0.345 0.645 ;
        RECT 0.145 0.645 0.315 1.365 ;
        RECT 0.145 3.315 0.315 4.695 ;
        RECT 0.145 4.695 0.345 5.025 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.595 0.315 0.765 1.365 ;
      RECT 0.595 1.365 1.665 1.535 ;
      RECT 1.495 0.315 1.665 1.365 ;
  END
END gecas16__c2nor2_1

END LIBRARY
