# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__buf_8
  CLASS CORE ;
  FOREIGN gecas16__buf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 2.165 0.775 2.495 ;
        RECT 0.605 1.785 0.775 2.165 ;
        RECT 0.605 2.495 0.775 2.975 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.670 0.100 0.840 1.425 ;
        RECT 1.565 0.100 1.735 1.425 ;
        RECT 2.405 0.100 2.575 1.425 ;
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
        RECT 0.670 3.270 0.840 5.340 ;
        RECT 1.565 3.610 1.735 5.340 ;
        RECT 2.405 3.270 2.575 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 2.760 5.920 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.010 0.415 1.395 4.935 ;
        RECT 1.905 0.415 2.235 4.935 ;
      LAYER met1 ;
        RECT 1.085 0.735 1.375 0.780 ;
        RECT 1.085 0.780 2.215 0.920 ;
        RECT 1.085 0.920 1.375 0.965 ;
        RECT 1.085 4.475 1.375 4.520 ;
        RECT 1.085 4.520 2.215 4.660 ;
        RECT 1.085 4.660 1.375 4.705 ;
        RECT 1.925 0.735 2.215 0.780 ;
        RECT 1.925 0.920 2.215 0.965 ;
        RECT 1.925 4.475 2.215 4.520 ;
        RECT 1.925 4.660 2.215 4.705 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.175 0.415 0.420 1.425 ;
      RECT 0.175 1.425 0.345 3.245 ;
      RECT 0.175 3.245 0.420 4.935 ;
      RECT 1.565 2.625 1.735 3.315 ;
    LAYER met1 ;
      RECT 0.115 3.115 0.405 3.160 ;
      RECT 0.115 3.160 1.795 3.300 ;
      RECT 0.115 3.300 0.405 3.345 ;
      RECT 1.505 3.115 1.795 3.160 ;
      RECT 1.505 3.300 1.795 3.345 ;
  END
END gecas16__buf_8

END LIBRARY
