# bowl_inv_4: generated from its GDS by bowl.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bowl_inv_4
  CLASS CORE ;
  FOREIGN bowl_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.380 ;
  SYMMETRY X Y ;
  SITE bowl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 0.850 ;
        RECT 0.950 0.795 1.120 0.850 ;
        RECT 1.410 0.795 1.580 0.850 ;
        RECT 1.870 0.795 2.040 0.850 ;
        RECT 0.145 0.850 2.040 1.020 ;
        RECT 0.950 1.020 1.120 1.125 ;
        RECT 1.410 1.020 1.580 1.125 ;
        RECT 1.870 1.020 2.040 1.125 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.950 0.280 1.120 0.425 ;
        RECT 0.950 0.425 1.235 0.595 ;
        RECT 0.950 0.595 1.120 0.610 ;
      LAYER met1 ;
        RECT 1.005 0.395 1.295 0.425 ;
        RECT 1.695 0.395 1.985 0.425 ;
        RECT 1.005 0.425 1.985 0.545 ;
        RECT 0.990 0.545 1.985 0.595 ;
        RECT 0.950 0.595 1.295 0.625 ;
        RECT 1.695 0.595 1.985 0.625 ;
        RECT 0.950 0.625 1.135 0.675 ;
        RECT 0.950 0.675 1.120 1.330 ;
        RECT 0.890 1.330 1.180 1.360 ;
        RECT 1.695 1.330 1.985 1.360 ;
        RECT 0.890 1.360 1.985 1.530 ;
        RECT 0.890 1.530 1.180 1.560 ;
        RECT 1.695 1.530 1.985 1.560 ;
    END
  END Y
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
        RECT 1.870 0.280 2.040 0.425 ;
        RECT 1.755 0.425 2.040 0.595 ;
        RECT 1.870 0.595 2.040 0.610 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.490 0.085 0.660 0.610 ;
        RECT 1.410 0.085 1.580 0.610 ;
        RECT 2.330 0.085 2.500 0.610 ;
        RECT 0.950 1.360 1.120 2.090 ;
        RECT 1.755 1.360 1.925 1.390 ;
        RECT 1.755 1.390 2.000 1.420 ;
        RECT 1.755 1.420 2.040 1.530 ;
        RECT 1.795 1.530 2.040 1.560 ;
        RECT 1.870 1.560 2.040 2.090 ;
        RECT 0.490 1.420 0.660 2.295 ;
        RECT 1.410 1.420 1.580 2.295 ;
        RECT 2.330 1.420 2.500 2.295 ;
        RECT 0.000 2.295 2.760 2.465 ;
  END
END bowl_inv_4

END LIBRARY
