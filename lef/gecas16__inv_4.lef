# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__inv_4
  CLASS CORE ;
  FOREIGN gecas16__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.315 2.165 ;
        RECT 0.145 2.165 0.325 2.495 ;
        RECT 0.145 2.495 0.315 2.975 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.100 0.355 1.425 ;
        RECT 1.025 0.100 1.195 1.425 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.380 0.480 ;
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
        RECT -0.190 2.450 1.570 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.185 3.270 0.355 5.340 ;
        RECT 1.025 3.270 1.195 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.380 5.920 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 0.415 0.855 4.935 ;
    END
  END Y
END gecas16__inv_4

END LIBRARY
