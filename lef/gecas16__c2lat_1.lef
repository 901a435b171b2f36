# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__c2lat_1
  CLASS CORE ;
  FOREIGN gecas16__c2lat_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.530 2.165 0.775 2.495 ;
        RECT 0.605 2.125 0.775 2.165 ;
        RECT 0.605 2.495 0.775 2.635 ;
    END
  END D
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.625 1.235 3.315 ;
    END
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 2.035 ;
    END
  END CB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.380 0.100 0.550 0.645 ;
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
        RECT 0.380 4.695 0.550 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.840 5.920 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.405 0.315 1.695 5.025 ;
    END
  END Y
END gecas16__c2lat_1

END LIBRARY
