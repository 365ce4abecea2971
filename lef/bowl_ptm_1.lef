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
        RECT 1.295 0.310 1.465 0.425 ;
        RECT 1.295 0.425 1.695 0.595 ;
        RECT 1.295 0.595 1.465 0.640 ;
      LAYER met1 ;
        RECT 1.465 0.395 1.755 0.425 ;
        RECT 2.775 0.395 3.065 0.425 ;
        RECT 1.465 0.425 3.065 0.595 ;
        RECT 1.465 0.595 1.755 0.625 ;
        RECT 2.775 0.595 3.065 0.625 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.195 0.310 3.365 0.425 ;
        RECT 3.195 0.425 3.535 0.595 ;
        RECT 3.195 0.595 3.365 1.445 ;
      LAYER met1 ;
        RECT 1.940 1.330 2.230 1.445 ;
        RECT 3.135 1.245 3.425 1.475 ;
        RECT 1.940 1.445 2.270 1.560 ;
        RECT 2.000 1.560 2.270 1.615 ;
        RECT 3.195 1.475 3.365 1.615 ;
        RECT 2.100 1.615 3.365 1.785 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.490 1.055 2.660 1.105 ;
        RECT 2.445 1.105 2.660 1.275 ;
        RECT 2.490 1.275 2.660 1.385 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.540 0.855 1.710 1.020 ;
        RECT 1.065 1.020 1.710 1.190 ;
        RECT 1.065 1.190 1.235 1.275 ;
    END
  END S_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.315 0.280 0.485 0.425 ;
        RECT 0.145 0.425 0.485 0.595 ;
        RECT 0.260 0.595 0.485 0.610 ;
        RECT 0.260 0.610 0.430 1.345 ;
        RECT 0.260 1.345 0.485 1.520 ;
        RECT 0.315 1.520 0.485 2.090 ;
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
        RECT 0.775 0.085 0.945 0.610 ;
        RECT 2.245 0.310 2.415 0.470 ;
        RECT 2.170 0.470 2.415 0.595 ;
        RECT 2.100 0.595 2.415 0.640 ;
        RECT 2.100 0.640 2.345 0.765 ;
        RECT 2.100 0.765 2.270 0.935 ;
        RECT 1.885 0.935 2.270 1.105 ;
        RECT 0.660 0.855 0.830 1.020 ;
        RECT 0.605 1.020 0.830 1.190 ;
        RECT 1.755 1.360 2.170 1.445 ;
        RECT 1.295 1.445 2.170 1.530 ;
        RECT 1.295 1.530 1.925 1.615 ;
        RECT 1.295 1.615 1.465 2.070 ;
        RECT 2.245 1.740 2.415 1.785 ;
        RECT 1.640 1.785 2.415 1.955 ;
        RECT 2.245 1.955 2.415 2.070 ;
        RECT 2.835 0.425 3.005 1.615 ;
        RECT 2.835 1.615 3.305 1.675 ;
        RECT 2.835 1.675 3.360 1.740 ;
        RECT 2.835 1.740 3.365 1.785 ;
        RECT 3.140 1.785 3.365 1.850 ;
        RECT 3.195 1.850 3.365 2.070 ;
        RECT 0.775 1.420 0.945 2.295 ;
        RECT 0.000 2.295 3.680 2.465 ;
      LAYER met1 ;
        RECT 1.825 0.905 2.115 0.935 ;
        RECT 1.540 0.935 2.115 1.135 ;
        RECT 0.545 0.990 0.835 1.220 ;
        RECT 0.605 1.220 0.775 1.530 ;
        RECT 1.540 1.135 1.710 1.530 ;
        RECT 0.605 1.530 1.710 1.700 ;
        RECT 1.540 1.700 1.710 1.755 ;
        RECT 1.540 1.755 1.870 1.955 ;
        RECT 1.580 1.955 1.870 1.985 ;
  END
END bowl_ptm_1

END LIBRARY
