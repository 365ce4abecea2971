# bowl_buf_1: generated from its GDS by bowl.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bowl_buf_1
  CLASS CORE ;
  FOREIGN bowl_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE bowl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.765 1.695 1.105 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.490 0.280 0.660 0.425 ;
        RECT 0.490 0.425 0.775 0.445 ;
        RECT 0.430 0.445 0.775 0.595 ;
        RECT 0.375 0.595 0.660 0.610 ;
        RECT 0.375 0.610 0.605 0.760 ;
        RECT 0.375 0.760 0.545 1.345 ;
        RECT 0.375 1.345 0.660 1.520 ;
        RECT 0.490 1.520 0.660 2.090 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 2.490 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 1.180 0.085 1.350 0.610 ;
        RECT 0.835 0.855 1.005 1.445 ;
        RECT 1.870 0.280 2.040 1.275 ;
        RECT 1.525 1.275 2.040 1.445 ;
        RECT 1.870 1.445 2.040 2.090 ;
        RECT 1.180 1.420 1.350 2.295 ;
        RECT 0.000 2.295 2.300 2.465 ;
      LAYER met1 ;
        RECT 0.775 1.245 1.065 1.275 ;
        RECT 1.465 1.245 1.755 1.275 ;
        RECT 0.775 1.275 1.755 1.445 ;
        RECT 0.775 1.445 1.065 1.475 ;
        RECT 1.465 1.445 1.755 1.475 ;
  END
END bowl_buf_1

END LIBRARY
