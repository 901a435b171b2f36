# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__c2nand2_1
  CLASS CORE ;
  FOREIGN gecas16__c2nand2_1 ;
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
        RECT 1.065 1.105 1.235 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.515 1.705 1.695 2.035 ;
        RECT 1.525 2.035 1.695 2.295 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.425 2.625 0.595 2.705 ;
        RECT 0.425 2.705 1.695 2.875 ;
        RECT 0.425 2.875 0.595 2.955 ;
        RECT 1.525 2.465 1.695 2.705 ;
        RECT 1.525 2.875 1.695 2.975 ;
    END
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.425 1.705 0.775 2.035 ;
        RECT 0.605 1.105 0.775 1.705 ;
    END
  END CB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.495 0.100 1.665 0.645 ;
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
        RECT 1.075 4.695 1.245 5.340 ;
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
      RECT 0.595 3.145 1.665 3.315 ;
      RECT 0.595 3.315 0.765 5.025 ;
      RECT 1.495 3.315 1.665 5.025 ;
  END
END gecas16__c2nand2_1

END LIBRARY
