# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__clkinv_16
  CLASS CORE ;
  FOREIGN gecas16__clkinv_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.235 2.975 ;
        RECT 1.985 1.785 2.155 2.975 ;
        RECT 2.905 1.785 3.075 2.975 ;
      LAYER met1 ;
        RECT 1.005 2.775 1.295 2.820 ;
        RECT 1.005 2.820 3.135 2.960 ;
        RECT 1.005 2.960 1.295 3.005 ;
        RECT 1.925 2.775 2.215 2.820 ;
        RECT 1.925 2.960 2.215 3.005 ;
        RECT 2.845 2.775 3.135 2.820 ;
        RECT 2.845 2.960 3.135 3.005 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.100 0.355 1.425 ;
        RECT 1.065 0.100 1.235 1.425 ;
        RECT 1.985 0.100 2.155 1.425 ;
        RECT 2.905 0.100 3.075 1.425 ;
        RECT 3.785 0.100 3.955 1.425 ;
      LAYER met1 ;
        RECT 0.000 -0.480 4.140 0.480 ;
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
        RECT -0.190 2.450 4.330 5.630 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.185 3.270 0.355 5.340 ;
        RECT 1.065 3.270 1.235 5.340 ;
        RECT 1.985 3.270 2.155 5.340 ;
        RECT 2.905 3.270 3.075 5.340 ;
        RECT 3.785 3.270 3.955 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 4.140 5.920 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 0.415 0.895 4.935 ;
        RECT 1.405 0.415 1.815 4.935 ;
        RECT 2.325 0.415 2.735 4.935 ;
        RECT 3.245 0.415 3.615 4.935 ;
      LAYER met1 ;
        RECT 0.545 0.735 0.835 0.780 ;
        RECT 0.545 0.780 3.595 0.920 ;
        RECT 0.545 0.920 0.835 0.965 ;
        RECT 0.545 4.475 0.835 4.520 ;
        RECT 0.545 4.520 3.595 4.660 ;
        RECT 0.545 4.660 0.835 4.705 ;
        RECT 1.465 0.735 1.755 0.780 ;
        RECT 1.465 0.920 1.755 0.965 ;
        RECT 1.465 4.475 1.755 4.520 ;
        RECT 1.465 4.660 1.755 4.705 ;
        RECT 2.385 0.735 2.675 0.780 ;
        RECT 2.385 0.920 2.675 0.965 ;
        RECT 2.385 4.475 2.675 4.520 ;
        RECT 2.385 4.660 2.675 4.705 ;
        RECT 3.305 0.735 3.595 0.780 ;
        RECT 3.305 0.920 3.595 0.965 ;
        RECT 3.305 4.475 3.595 4.520 ;
        RECT 3.305 4.660 3.595 4.705 ;
    END
  END Y
END gecas16__clkinv_16

END LIBRARY
