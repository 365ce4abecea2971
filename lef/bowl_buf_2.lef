# bowl_buf_2: generated from its GDS by bowl.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bowl_buf_2
  CLASS CORE ;
  FOREIGN bowl_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.380 ;
  SYMMETRY X Y ;
  SITE bowl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.105 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.640 0.280 1.810 0.425 ;
        RECT 1.525 0.425 1.810 0.595 ;
        RECT 1.640 0.595 1.810 0.610 ;
      LAYER met1 ;
        RECT 1.465 0.395 1.755 0.625 ;
        RECT 1.525 0.625 1.695 1.330 ;
        RECT 1.465 1.330 1.755 1.560 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.760 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 2.950 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.950 0.085 1.120 0.610 ;
        RECT 2.330 0.085 2.500 0.610 ;
        RECT 1.755 0.795 1.925 0.850 ;
        RECT 1.295 0.850 1.925 0.855 ;
        RECT 1.180 0.855 1.925 1.020 ;
        RECT 1.755 1.020 1.925 1.125 ;
        RECT 1.065 1.020 1.350 1.190 ;
        RECT 0.260 0.280 0.430 0.445 ;
        RECT 0.200 0.445 0.430 0.595 ;
        RECT 0.145 0.595 0.430 0.610 ;
        RECT 0.145 0.610 0.375 0.760 ;
        RECT 0.145 0.760 0.315 1.275 ;
        RECT 0.145 1.275 0.775 1.445 ;
        RECT 0.260 1.445 0.430 2.090 ;
        RECT 1.525 1.360 1.695 1.390 ;
        RECT 1.525 1.390 1.770 1.420 ;
        RECT 1.525 1.420 1.810 1.530 ;
        RECT 1.565 1.530 1.810 1.560 ;
        RECT 1.640 1.560 1.810 2.090 ;
        RECT 0.950 1.420 1.120 2.295 ;
        RECT 2.330 1.420 2.500 2.295 ;
        RECT 0.000 2.295 2.760 2.465 ;
      LAYER met1 ;
        RECT 1.005 0.990 1.295 1.220 ;
        RECT 0.545 1.245 0.835 1.275 ;
        RECT 1.005 1.220 1.235 1.275 ;
        RECT 0.545 1.275 1.235 1.445 ;
        RECT 0.545 1.445 0.835 1.475 ;
  END
END bowl_buf_2

END LIBRARY
