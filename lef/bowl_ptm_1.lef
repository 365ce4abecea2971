# bowl_ptm_1: generated from its GDS by bowl.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bowl_ptm_1
  CLASS CORE ;
  FOREIGN bowl_ptm_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.380 ;
  SYMMETRY X Y ;
  SITE bowl_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.705 0.255 2.875 0.415 ;
        RECT 2.630 0.415 2.875 0.425 ;
        RECT 2.630 0.425 2.960 0.510 ;
        RECT 2.560 0.510 2.960 0.595 ;
        RECT 2.560 0.595 2.805 0.680 ;
        RECT 2.330 0.680 2.730 0.765 ;
        RECT 2.215 0.765 2.730 0.850 ;
        RECT 2.215 0.850 2.500 0.935 ;
        RECT 2.215 0.935 2.385 1.275 ;
        RECT 2.130 1.275 2.385 1.445 ;
      LAYER met1 ;
        RECT 2.100 1.215 2.330 1.505 ;
        RECT 1.380 1.585 1.670 1.615 ;
        RECT 2.100 1.505 2.300 1.615 ;
        RECT 1.380 1.615 2.300 1.785 ;
        RECT 1.380 1.785 1.670 1.815 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.325 0.255 1.495 0.415 ;
        RECT 1.250 0.415 1.495 0.425 ;
        RECT 1.180 0.425 1.495 0.585 ;
        RECT 1.180 0.585 1.425 0.595 ;
      LAYER met1 ;
        RECT 1.120 0.395 1.410 0.425 ;
        RECT 1.120 0.425 2.500 0.595 ;
        RECT 1.120 0.595 1.410 0.625 ;
        RECT 2.330 0.595 2.500 0.850 ;
        RECT 2.330 0.850 2.645 1.020 ;
        RECT 2.475 1.020 2.645 1.640 ;
        RECT 2.445 1.640 2.675 1.930 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.410 1.105 1.580 1.115 ;
        RECT 1.410 1.115 1.610 1.360 ;
        RECT 1.440 1.360 1.610 1.445 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.105 3.075 1.115 ;
        RECT 2.590 1.115 3.075 1.360 ;
        RECT 2.590 1.360 2.760 1.445 ;
    END
  END S_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 0.280 0.515 0.425 ;
        RECT 0.260 0.425 0.515 0.610 ;
        RECT 0.260 0.610 0.430 1.595 ;
        RECT 0.260 1.595 0.515 1.770 ;
        RECT 0.345 1.770 0.515 1.995 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.220 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 3.410 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.805 0.085 0.975 0.610 ;
        RECT 1.440 1.615 1.610 1.620 ;
        RECT 1.380 1.620 1.610 1.770 ;
        RECT 1.325 1.770 1.610 1.785 ;
        RECT 1.325 1.785 1.555 1.935 ;
        RECT 1.325 1.935 1.495 2.100 ;
        RECT 2.015 0.255 2.185 0.415 ;
        RECT 1.870 0.415 2.185 0.585 ;
        RECT 1.870 0.585 2.040 0.765 ;
        RECT 1.065 0.765 2.040 0.795 ;
        RECT 0.805 0.795 2.040 0.935 ;
        RECT 0.805 0.935 1.235 1.020 ;
        RECT 0.805 1.020 0.975 1.125 ;
        RECT 1.785 0.935 1.955 1.700 ;
        RECT 1.785 1.700 2.040 1.735 ;
        RECT 1.785 1.735 2.155 1.770 ;
        RECT 1.785 1.770 2.185 1.870 ;
        RECT 1.900 1.870 2.185 1.905 ;
        RECT 2.015 1.905 2.185 2.100 ;
        RECT 2.475 1.700 2.730 1.735 ;
        RECT 2.475 1.735 2.845 1.770 ;
        RECT 2.475 1.770 2.875 1.870 ;
        RECT 2.590 1.870 2.875 1.905 ;
        RECT 2.705 1.905 2.875 2.100 ;
        RECT 0.805 1.495 0.975 2.295 ;
        RECT 0.000 2.295 3.220 2.465 ;
  END
END bowl_ptm_1

END LIBRARY
