# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__tie_1
  CLASS CORE ;
  FOREIGN gecas16__tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 1.785 ;
        RECT 0.145 1.785 0.895 1.955 ;
        RECT 0.145 1.955 0.315 4.695 ;
        RECT 0.145 4.695 0.355 5.025 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.485 2.705 1.235 2.875 ;
        RECT 1.025 0.315 1.235 0.645 ;
        RECT 1.065 0.645 1.235 2.705 ;
        RECT 1.065 2.875 1.235 4.675 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.100 0.775 0.645 ;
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
        RECT 0.605 4.695 0.775 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.380 5.920 ;
    END
  END VPWR
END gecas16__tie_1

END LIBRARY
