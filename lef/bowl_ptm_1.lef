# bowl_ptm_1: generated from its GDS by bowl.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bowl_ptm_1
  CLASS CORE ;
  FOREIGN bowl_ptm_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y ;
  SITE bowl_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 0.255 0.515 0.425 ;
        RECT 0.260 0.425 0.515 0.595 ;
        RECT 0.345 0.595 0.515 2.100 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.185 0.255 2.355 0.425 ;
        RECT 2.100 0.425 2.355 0.585 ;
        RECT 2.100 0.585 2.270 0.595 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.805 1.240 0.975 1.420 ;
        RECT 0.760 1.420 0.975 1.445 ;
        RECT 0.720 1.445 0.975 1.570 ;
        RECT 0.720 1.570 0.935 1.595 ;
        RECT 0.720 1.595 0.890 1.615 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.805 0.705 0.975 0.765 ;
        RECT 0.720 0.765 0.975 0.935 ;
        RECT 0.805 0.935 0.975 1.035 ;
    END
  END S_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.705 0.280 2.875 0.425 ;
        RECT 2.560 0.425 2.875 0.595 ;
        RECT 2.705 0.595 2.875 0.610 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.680 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 3.870 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 3.165 0.085 3.335 0.610 ;
        RECT 1.725 0.705 1.895 0.850 ;
        RECT 1.640 0.850 1.895 1.020 ;
        RECT 1.725 1.020 1.895 1.035 ;
        RECT 2.935 0.945 3.105 1.105 ;
        RECT 2.100 1.105 3.105 1.275 ;
        RECT 2.100 1.275 2.270 1.360 ;
        RECT 1.725 1.240 1.895 1.955 ;
        RECT 2.790 1.445 2.960 1.550 ;
        RECT 2.745 1.550 2.960 1.665 ;
        RECT 2.705 1.665 2.960 1.700 ;
        RECT 2.705 1.700 2.920 1.815 ;
        RECT 2.705 1.815 2.875 1.995 ;
        RECT 1.265 0.255 1.435 1.445 ;
        RECT 1.265 1.445 1.465 1.615 ;
        RECT 1.265 1.615 1.435 2.100 ;
        RECT 2.255 1.615 2.500 1.770 ;
        RECT 2.185 1.770 2.500 1.785 ;
        RECT 2.185 1.785 2.430 1.940 ;
        RECT 2.185 1.940 2.355 2.100 ;
        RECT 3.165 1.495 3.335 2.295 ;
        RECT 0.000 2.295 3.680 2.465 ;
      LAYER met1 ;
        RECT 1.580 0.820 1.870 0.850 ;
        RECT 1.525 0.850 1.870 1.050 ;
        RECT 1.525 1.050 1.695 1.105 ;
        RECT 0.720 1.105 1.695 1.275 ;
        RECT 0.720 1.275 0.890 1.415 ;
        RECT 0.660 1.415 0.950 1.645 ;
        RECT 2.070 1.130 2.300 1.190 ;
        RECT 1.870 1.190 2.300 1.420 ;
        RECT 1.235 1.415 1.525 1.445 ;
        RECT 1.870 1.420 2.040 1.445 ;
        RECT 1.235 1.445 2.040 1.615 ;
        RECT 1.235 1.615 1.525 1.645 ;
        RECT 2.500 0.395 2.790 0.425 ;
        RECT 2.500 0.425 2.960 0.625 ;
        RECT 2.790 0.625 2.960 1.385 ;
        RECT 2.760 1.385 2.990 1.675 ;
        RECT 2.040 0.395 2.330 0.625 ;
        RECT 2.100 0.625 2.270 0.765 ;
        RECT 2.100 0.765 2.615 0.935 ;
        RECT 2.445 0.935 2.615 1.585 ;
        RECT 2.270 1.585 2.615 1.785 ;
        RECT 2.270 1.785 2.560 1.815 ;
        RECT 0.660 0.735 0.950 0.765 ;
        RECT 0.345 0.765 0.950 0.935 ;
        RECT 0.660 0.935 0.950 0.965 ;
        RECT 0.345 0.935 0.515 1.785 ;
        RECT 1.665 1.755 1.955 1.785 ;
        RECT 0.345 1.785 1.955 1.955 ;
        RECT 1.665 1.955 1.955 1.985 ;
  END
END bowl_ptm_1

END LIBRARY
