# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN gecas16__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.100 0.315 0.685 ;
      LAYER met1 ;
        RECT 0.000 -0.480 0.460 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.145 4.755 0.315 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 0.460 5.920 ;
    END
  END VPWR
END gecas16__tap_1

END LIBRARY
