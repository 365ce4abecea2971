# bowl_tie_1: generated from its GDS by bowl.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bowl_tie_1
  CLASS CORE ;
  FOREIGN bowl_tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE bowl_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 0.785 0.855 0.815 ;
        RECT 0.525 0.815 0.970 0.850 ;
        RECT 0.525 0.850 1.580 0.955 ;
        RECT 0.720 0.955 1.580 0.990 ;
        RECT 0.835 0.990 1.580 1.020 ;
        RECT 1.410 1.020 1.580 1.770 ;
        RECT 1.295 1.770 1.580 1.785 ;
        RECT 1.295 1.785 1.695 1.955 ;
        RECT 1.295 1.955 1.465 2.100 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.255 1.005 0.420 ;
        RECT 0.835 0.420 1.010 0.425 ;
        RECT 0.835 0.425 1.235 0.585 ;
        RECT 0.945 0.585 1.235 0.590 ;
        RECT 0.950 0.590 1.235 0.595 ;
      LAYER met1 ;
        RECT 1.005 0.395 1.295 0.625 ;
        RECT 1.065 0.625 1.235 1.160 ;
        RECT 1.005 1.160 1.295 1.390 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 2.030 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.375 0.085 0.545 0.580 ;
        RECT 1.065 1.190 1.235 1.570 ;
        RECT 0.835 1.770 1.005 2.295 ;
        RECT 0.000 2.295 1.840 2.465 ;
  END
END bowl_tie_1

END LIBRARY
