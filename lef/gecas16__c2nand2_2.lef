# Written by gecas draw
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO gecas16__c2nand2_2
  CLASS CORE ;
  FOREIGN gecas16__c2nand2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE gecas16 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.125 1.335 2.495 ;
        RECT 1.065 2.495 1.235 2.635 ;
        RECT 1.165 1.105 1.335 2.125 ;
        RECT 3.285 1.105 3.455 2.035 ;
      LAYER met1 ;
        RECT 1.105 1.075 1.395 1.120 ;
        RECT 1.105 1.120 3.515 1.260 ;
        RECT 1.105 1.260 1.395 1.305 ;
        RECT 3.225 1.075 3.515 1.120 ;
        RECT 3.225 1.260 3.515 1.305 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.685 1.445 0.855 2.035 ;
        RECT 2.805 1.445 2.975 2.125 ;
        RECT 2.805 2.125 3.075 2.495 ;
        RECT 2.905 2.495 3.075 2.635 ;
      LAYER met1 ;
        RECT 0.625 1.415 0.915 1.460 ;
        RECT 0.625 1.460 3.035 1.600 ;
        RECT 0.625 1.600 0.915 1.645 ;
        RECT 2.745 1.415 3.035 1.460 ;
        RECT 2.745 1.600 3.035 1.645 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.325 2.625 2.615 2.955 ;
        RECT 2.445 2.465 2.615 2.625 ;
        RECT 2.445 2.955 2.615 2.975 ;
    END
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.325 1.705 2.495 1.785 ;
        RECT 2.325 1.785 2.615 2.035 ;
        RECT 2.445 2.035 2.615 2.295 ;
    END
  END CB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.470 0.100 0.640 0.645 ;
        RECT 3.500 0.100 3.670 0.645 ;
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
        RECT 0.925 4.695 1.095 5.340 ;
        RECT 3.045 4.695 3.215 5.340 ;
      LAYER met1 ;
        RECT 0.000 4.960 4.140 5.920 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.315 2.155 5.025 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.470 3.145 1.575 3.315 ;
      RECT 0.470 3.315 0.640 5.025 ;
      RECT 1.405 3.315 1.575 5.025 ;
      RECT 2.565 3.145 3.670 3.315 ;
      RECT 2.565 3.315 2.735 5.025 ;
      RECT 3.500 3.315 3.670 5.025 ;
  END
END gecas16__c2nand2_2

END LIBRARY
