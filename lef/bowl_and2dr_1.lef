# bowl_and2dr_1: generated from its GDS by bowl.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bowl_and2dr_1
  CLASS CORE ;
  FOREIGN bowl_and2dr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.380 ;
  SYMMETRY X Y ;
  SITE bowl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.855 0.255 4.025 0.425 ;
        RECT 3.825 0.425 4.025 0.585 ;
        RECT 3.825 0.585 3.995 0.595 ;
      LAYER met1 ;
        RECT 3.765 0.395 4.055 0.425 ;
        RECT 3.765 0.425 4.775 0.595 ;
        RECT 3.765 0.595 4.055 0.625 ;
        RECT 4.605 0.595 4.775 1.615 ;
        RECT 2.935 1.615 4.775 1.755 ;
        RECT 2.875 1.755 4.775 1.785 ;
        RECT 2.875 1.785 3.165 1.985 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.415 0.255 2.585 0.425 ;
        RECT 2.415 0.425 2.615 0.585 ;
        RECT 2.445 0.585 2.615 0.595 ;
      LAYER met1 ;
        RECT 2.385 0.395 2.675 0.625 ;
        RECT 2.445 0.625 2.615 0.850 ;
        RECT 2.445 0.850 2.730 1.020 ;
        RECT 1.465 1.670 1.755 1.700 ;
        RECT 1.465 1.700 2.040 1.785 ;
        RECT 2.560 1.020 2.730 1.785 ;
        RECT 1.465 1.785 2.730 1.900 ;
        RECT 1.870 1.900 2.730 1.955 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.935 0.255 3.105 0.425 ;
        RECT 2.905 0.425 3.105 0.430 ;
        RECT 2.845 0.430 3.105 0.510 ;
        RECT 2.790 0.510 3.105 0.585 ;
        RECT 2.790 0.585 3.075 0.595 ;
        RECT 2.790 0.595 3.020 0.765 ;
        RECT 2.560 0.765 3.085 0.795 ;
        RECT 2.415 0.795 3.085 0.850 ;
        RECT 3.625 0.835 3.795 0.850 ;
        RECT 2.415 0.850 3.795 0.935 ;
        RECT 2.935 0.935 3.795 1.020 ;
        RECT 3.625 1.020 3.795 1.050 ;
        RECT 2.415 0.935 2.730 1.105 ;
        RECT 3.625 1.050 3.900 1.105 ;
        RECT 2.415 1.105 2.585 1.125 ;
        RECT 3.625 1.105 3.910 1.165 ;
        RECT 3.635 1.165 3.910 1.220 ;
        RECT 3.740 1.220 3.910 1.690 ;
        RECT 3.740 1.690 4.025 1.865 ;
        RECT 3.855 1.865 4.025 2.100 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.275 0.315 1.955 ;
      LAYER met1 ;
        RECT 1.235 1.160 1.525 1.190 ;
        RECT 0.145 1.190 1.525 1.245 ;
        RECT 0.085 1.245 1.525 1.360 ;
        RECT 1.235 1.360 1.525 1.390 ;
        RECT 0.085 1.360 0.375 1.475 ;
        RECT 2.040 0.790 2.270 1.080 ;
        RECT 2.100 1.080 2.270 1.300 ;
        RECT 2.100 1.300 2.415 1.530 ;
        RECT 2.185 1.530 2.415 1.590 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 0.280 0.685 0.425 ;
        RECT 0.515 0.425 0.775 0.520 ;
        RECT 0.500 0.520 0.775 0.595 ;
        RECT 0.490 0.595 0.685 0.610 ;
        RECT 0.490 0.610 0.675 0.685 ;
        RECT 0.490 0.685 0.660 1.595 ;
        RECT 0.490 1.595 0.685 1.770 ;
        RECT 0.515 1.770 0.685 1.995 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.835 0.280 5.005 0.425 ;
        RECT 4.835 0.425 5.375 0.445 ;
        RECT 4.775 0.445 5.375 0.595 ;
        RECT 4.720 0.595 5.005 0.610 ;
        RECT 4.720 0.610 4.950 0.760 ;
        RECT 4.720 0.760 4.890 1.595 ;
        RECT 4.720 1.595 5.005 1.770 ;
        RECT 4.835 1.770 5.005 1.995 ;
    END
  END X_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 5.520 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 5.710 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.955 0.255 2.125 0.420 ;
        RECT 1.895 0.420 2.125 0.425 ;
        RECT 1.840 0.425 2.125 0.585 ;
        RECT 1.840 0.585 2.070 0.590 ;
        RECT 1.840 0.590 2.010 0.595 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 0.975 0.085 1.145 0.610 ;
        RECT 4.375 0.085 4.545 0.610 ;
        RECT 3.395 0.255 3.565 0.485 ;
        RECT 3.380 0.485 3.565 0.510 ;
        RECT 3.365 0.510 3.565 0.585 ;
        RECT 3.365 0.585 3.550 0.610 ;
        RECT 3.365 0.610 3.535 0.680 ;
        RECT 0.860 0.795 1.030 1.125 ;
        RECT 4.375 0.795 4.545 0.850 ;
        RECT 4.170 0.850 4.545 1.020 ;
        RECT 4.375 1.020 4.545 1.125 ;
        RECT 1.495 0.255 1.665 0.850 ;
        RECT 1.495 0.850 2.240 0.955 ;
        RECT 1.410 0.955 2.240 1.020 ;
        RECT 1.410 1.020 1.665 1.105 ;
        RECT 1.410 1.105 1.580 1.190 ;
        RECT 1.295 1.190 1.580 1.360 ;
        RECT 1.525 1.700 1.695 1.770 ;
        RECT 1.495 1.770 1.695 1.870 ;
        RECT 1.495 1.870 1.665 2.100 ;
        RECT 1.755 1.275 2.040 1.445 ;
        RECT 1.870 1.445 2.040 1.690 ;
        RECT 1.870 1.690 2.125 1.865 ;
        RECT 1.955 1.865 2.125 2.100 ;
        RECT 2.935 1.235 3.105 1.360 ;
        RECT 2.215 1.360 3.105 1.530 ;
        RECT 2.935 1.530 3.105 1.565 ;
        RECT 2.300 1.530 2.585 1.865 ;
        RECT 2.415 1.865 2.585 2.100 ;
        RECT 2.935 1.770 3.105 2.100 ;
        RECT 3.280 1.190 3.450 1.690 ;
        RECT 3.280 1.690 3.565 1.865 ;
        RECT 3.395 1.865 3.565 2.100 ;
        RECT 0.975 1.495 1.145 2.295 ;
        RECT 4.375 1.495 4.545 2.295 ;
        RECT 0.000 2.295 5.520 2.465 ;
      LAYER met1 ;
        RECT 3.305 0.480 3.595 0.710 ;
        RECT 3.365 0.710 3.535 0.850 ;
        RECT 4.110 0.820 4.400 0.850 ;
        RECT 3.365 0.850 4.400 1.020 ;
        RECT 4.110 1.020 4.400 1.050 ;
        RECT 3.365 1.020 3.535 1.160 ;
        RECT 3.220 1.160 3.535 1.360 ;
        RECT 3.220 1.360 3.510 1.390 ;
        RECT 1.780 0.395 2.070 0.425 ;
        RECT 1.755 0.425 2.070 0.510 ;
        RECT 1.725 0.510 2.070 0.625 ;
        RECT 1.725 0.625 1.925 0.680 ;
        RECT 0.800 0.820 1.090 0.850 ;
        RECT 1.725 0.680 1.895 0.850 ;
        RECT 0.800 0.850 1.895 1.020 ;
        RECT 0.800 1.020 1.090 1.050 ;
        RECT 1.725 1.020 1.895 1.215 ;
        RECT 1.725 1.215 1.955 1.505 ;
  END
END bowl_and2dr_1

END LIBRARY
