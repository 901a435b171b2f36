# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__c2lat_2
  CLASS CORE ;
  FOREIGN gecas16__c2lat_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.125 0.775 2.635 ;
    END
  END D
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.635 2.625 2.155 2.955 ;
        RECT 1.985 2.465 2.155 2.625 ;
        RECT 1.985 2.955 2.155 2.975 ;
    END
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.635 1.705 2.155 2.035 ;
        RECT 1.985 2.035 2.155 2.295 ;
    END
  END CB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.270 0.100 0.440 0.645 ;
        RECT 2.320 0.100 2.490 0.645 ;
      LAYER met1 ;
        RECT 0.000 -0.480 2.760 0.480 ;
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
        RECT -0.190 2.450 2.950 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.270 4.695 0.440 5.340 ;
        RECT 2.320 4.695 2.490 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 2.760 5.920 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.315 1.465 5.025 ;
    END
  END Y
END gecas16__c2lat_2

END LIBRARY
