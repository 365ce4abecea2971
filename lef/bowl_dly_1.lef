# bowl_dly_1: generated from its GDS by bowl.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bowl_dly_1
  CLASS CORE ;
  FOREIGN bowl_dly_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.380 ;
  SYMMETRY X Y ;
  SITE bowl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 0.255 0.515 0.425 ;
        RECT 0.145 0.425 0.515 0.585 ;
        RECT 0.145 0.585 0.430 0.595 ;
      LAYER met1 ;
        RECT 0.085 0.395 0.375 0.625 ;
        RECT 0.145 0.625 0.315 1.700 ;
        RECT 0.660 1.670 0.950 1.700 ;
        RECT 0.145 1.700 0.950 1.870 ;
        RECT 0.660 1.870 0.950 1.900 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.785 0.280 1.955 0.425 ;
        RECT 1.525 0.425 1.955 0.515 ;
        RECT 1.525 0.515 2.070 0.595 ;
        RECT 1.785 0.595 2.070 0.690 ;
        RECT 1.900 0.690 2.070 0.765 ;
      LAYER met1 ;
        RECT 1.840 0.565 2.130 0.795 ;
        RECT 1.900 0.795 2.070 1.415 ;
        RECT 1.840 1.415 2.130 1.645 ;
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
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 2.245 0.085 2.415 0.610 ;
        RECT 0.950 1.190 1.120 1.215 ;
        RECT 0.950 1.215 1.155 1.240 ;
        RECT 0.950 1.240 1.205 1.360 ;
        RECT 1.000 1.360 1.205 1.385 ;
        RECT 1.035 1.385 1.205 1.570 ;
        RECT 1.900 1.445 2.070 1.535 ;
        RECT 1.840 1.535 2.070 1.665 ;
        RECT 1.785 1.665 2.070 1.700 ;
        RECT 1.785 1.700 2.015 1.830 ;
        RECT 1.785 1.830 1.955 1.995 ;
        RECT 0.720 1.700 0.890 1.735 ;
        RECT 0.720 1.735 0.945 1.770 ;
        RECT 0.720 1.770 0.975 1.870 ;
        RECT 0.750 1.870 0.975 1.905 ;
        RECT 0.805 1.905 0.975 2.100 ;
        RECT 0.805 0.255 0.975 0.420 ;
        RECT 0.805 0.420 1.010 0.425 ;
        RECT 0.805 0.425 1.235 0.585 ;
        RECT 0.915 0.585 1.235 0.590 ;
        RECT 0.950 0.590 1.235 0.595 ;
        RECT 1.065 0.595 1.235 0.850 ;
        RECT 1.065 0.850 1.580 0.935 ;
        RECT 1.065 0.935 1.955 1.020 ;
        RECT 1.410 1.020 1.955 1.105 ;
        RECT 1.785 1.105 1.955 1.265 ;
        RECT 1.410 1.105 1.580 1.770 ;
        RECT 1.265 1.770 1.580 1.940 ;
        RECT 1.265 1.940 1.435 2.100 ;
        RECT 0.420 0.785 0.825 0.935 ;
        RECT 0.345 0.935 0.825 0.955 ;
        RECT 0.345 0.955 0.590 1.105 ;
        RECT 0.345 1.105 0.515 2.295 ;
        RECT 2.245 1.495 2.415 2.295 ;
        RECT 0.000 2.295 2.760 2.465 ;
      LAYER met1 ;
        RECT 0.950 0.240 1.120 1.160 ;
        RECT 0.890 1.160 1.180 1.390 ;
  END
END bowl_dly_1

END LIBRARY
