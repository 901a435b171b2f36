# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__c2nor2_1
  CLASS CORE ;
  FOREIGN gecas16__c2nor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.965 2.165 1.235 2.495 ;
        RECT 1.065 2.125 1.235 2.165 ;
        RECT 1.065 2.495 1.235 2.635 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.465 1.695 2.975 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.485 2.625 0.775 2.955 ;
        RECT 0.605 2.465 0.775 2.625 ;
        RECT 0.605 2.955 0.775 2.975 ;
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
        RECT 1.205 0.100 1.375 0.645 ;
      LAYER met1 ;
        RECT 0.000 -0.480 2.300 0.480 ;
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
        RECT -0.190 2.450 2.490 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.660 4.695 1.830 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 2.300 5.920 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.315 0.440 0.645 ;
        RECT 0.145 0.645 0.315 4.695 ;
        RECT 0.145 4.695 0.440 5.025 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.725 0.315 0.895 1.365 ;
      RECT 0.725 1.365 1.830 1.535 ;
      RECT 1.660 0.315 1.830 1.365 ;
  END
END gecas16__c2nor2_1

END LIBRARY
