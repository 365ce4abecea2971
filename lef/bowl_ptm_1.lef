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
        RECT 1.325 0.255 1.495 0.420 ;
        RECT 1.325 0.420 1.500 0.425 ;
        RECT 1.325 0.425 1.695 0.585 ;
        RECT 1.435 0.585 1.695 0.590 ;
        RECT 1.440 0.590 1.695 0.595 ;
      LAYER met1 ;
        RECT 1.465 0.395 1.755 0.425 ;
        RECT 1.465 0.425 2.185 0.595 ;
        RECT 1.465 0.595 1.755 0.625 ;
        RECT 2.015 0.595 2.185 1.275 ;
        RECT 2.015 1.275 2.530 1.330 ;
        RECT 2.015 1.330 2.590 1.445 ;
        RECT 2.300 1.445 2.590 1.560 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.705 0.255 2.875 0.425 ;
        RECT 2.705 0.425 3.075 0.585 ;
        RECT 2.790 0.585 3.075 0.595 ;
        RECT 2.790 0.595 2.960 1.445 ;
      LAYER met1 ;
        RECT 2.730 1.245 3.020 1.475 ;
        RECT 1.465 1.670 1.755 1.700 ;
        RECT 2.790 1.475 2.960 1.700 ;
        RECT 1.465 1.700 2.960 1.870 ;
        RECT 1.465 1.870 1.755 1.900 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 2.615 0.835 ;
        RECT 2.360 0.835 2.615 1.020 ;
        RECT 2.360 1.020 2.530 1.165 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.105 1.695 1.115 ;
        RECT 1.440 1.115 1.695 1.360 ;
        RECT 1.440 1.360 1.610 1.445 ;
    END
  END S_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.345 0.280 0.515 0.425 ;
        RECT 0.145 0.425 0.515 0.595 ;
        RECT 0.260 0.595 0.515 0.610 ;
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
        RECT 1.440 1.700 1.695 1.705 ;
        RECT 1.380 1.705 1.695 1.770 ;
        RECT 1.325 1.770 1.695 1.870 ;
        RECT 1.325 1.870 1.555 1.935 ;
        RECT 1.325 1.935 1.495 2.100 ;
        RECT 2.015 0.255 2.185 0.415 ;
        RECT 1.940 0.415 2.185 0.510 ;
        RECT 1.870 0.510 2.185 0.585 ;
        RECT 1.870 0.585 2.115 0.680 ;
        RECT 1.870 0.680 2.040 0.765 ;
        RECT 1.065 0.765 2.040 0.935 ;
        RECT 0.805 0.935 1.235 1.275 ;
        RECT 1.870 0.935 2.040 1.690 ;
        RECT 1.870 1.690 2.185 1.865 ;
        RECT 2.015 1.865 2.185 2.100 ;
        RECT 2.360 1.360 2.530 1.615 ;
        RECT 2.360 1.615 2.730 1.690 ;
        RECT 2.360 1.690 2.875 1.785 ;
        RECT 2.560 1.785 2.875 1.865 ;
        RECT 2.705 1.865 2.875 2.100 ;
        RECT 0.805 1.495 0.975 2.295 ;
        RECT 0.000 2.295 3.220 2.465 ;
  END
END bowl_ptm_1

END LIBRARY
