# bowl_and2dr_1: generated from its GDS by bowl.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bowl_and2dr_1
  CLASS CORE ;
  FOREIGN bowl_and2dr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.380 ;
  SYMMETRY X Y ;
  SITE bowl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.545 0.255 4.715 0.415 ;
        RECT 4.470 0.415 4.715 0.425 ;
        RECT 4.285 0.425 4.715 0.585 ;
        RECT 4.285 0.585 4.645 0.595 ;
      LAYER met1 ;
        RECT 4.225 0.395 4.515 0.425 ;
        RECT 4.225 0.425 5.350 0.595 ;
        RECT 4.225 0.595 4.515 0.625 ;
        RECT 3.335 1.670 3.625 1.700 ;
        RECT 5.180 0.595 5.350 1.700 ;
        RECT 3.335 1.700 5.350 1.870 ;
        RECT 3.335 1.870 3.625 1.900 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.645 0.255 2.815 0.420 ;
        RECT 2.585 0.420 2.815 0.425 ;
        RECT 2.445 0.425 2.815 0.585 ;
        RECT 2.445 0.585 2.760 0.590 ;
        RECT 2.445 0.590 2.700 0.595 ;
      LAYER met1 ;
        RECT 2.385 0.395 2.675 0.625 ;
        RECT 2.385 0.625 2.615 0.680 ;
        RECT 0.630 0.680 2.615 0.850 ;
        RECT 0.630 0.850 0.800 1.445 ;
        RECT 1.120 1.415 1.410 1.445 ;
        RECT 0.630 1.445 1.410 1.615 ;
        RECT 1.120 1.615 1.410 1.645 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.165 0.255 3.335 0.415 ;
        RECT 3.090 0.415 3.335 0.425 ;
        RECT 3.090 0.425 3.535 0.510 ;
        RECT 3.020 0.510 3.535 0.595 ;
        RECT 3.020 0.595 3.265 0.680 ;
        RECT 2.530 0.775 2.700 0.850 ;
        RECT 3.020 0.680 3.190 0.850 ;
        RECT 4.085 0.835 4.255 0.850 ;
        RECT 2.530 0.850 4.255 1.020 ;
        RECT 4.085 1.020 4.255 1.050 ;
        RECT 2.530 1.020 2.700 1.105 ;
        RECT 4.085 1.050 4.360 1.105 ;
        RECT 4.085 1.105 4.570 1.165 ;
        RECT 4.095 1.165 4.570 1.220 ;
        RECT 4.200 1.220 4.570 1.275 ;
        RECT 4.400 1.275 4.570 1.690 ;
        RECT 4.400 1.690 4.715 1.865 ;
        RECT 4.545 1.865 4.715 2.100 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.265 0.255 1.435 0.460 ;
        RECT 1.265 0.460 1.565 0.510 ;
        RECT 1.265 0.510 1.580 0.585 ;
        RECT 1.280 0.585 1.580 0.635 ;
        RECT 1.410 0.635 1.580 0.715 ;
        RECT 1.410 0.715 1.665 0.935 ;
        RECT 1.495 0.935 1.665 0.945 ;
        RECT 1.495 0.945 1.695 1.120 ;
        RECT 3.280 1.195 3.450 1.275 ;
        RECT 2.560 1.275 3.450 1.345 ;
        RECT 1.525 1.120 1.695 1.360 ;
        RECT 2.545 1.345 3.450 1.360 ;
        RECT 1.525 1.360 3.450 1.445 ;
        RECT 1.525 1.445 2.715 1.460 ;
        RECT 3.280 1.445 3.450 1.525 ;
        RECT 1.525 1.460 2.700 1.530 ;
        RECT 2.445 1.530 2.700 1.615 ;
        RECT 2.530 1.615 2.700 1.690 ;
        RECT 2.530 1.690 2.815 1.865 ;
        RECT 2.645 1.865 2.815 2.100 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.285 0.280 0.455 0.440 ;
        RECT 0.215 0.440 0.455 0.595 ;
        RECT 0.145 0.595 0.455 0.610 ;
        RECT 0.145 0.610 0.385 0.765 ;
        RECT 0.145 0.765 0.315 1.595 ;
        RECT 0.145 1.595 0.455 1.770 ;
        RECT 0.285 1.770 0.455 1.995 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.525 0.280 5.695 0.425 ;
        RECT 5.525 0.425 5.835 0.445 ;
        RECT 5.465 0.445 5.835 0.595 ;
        RECT 5.410 0.595 5.695 0.610 ;
        RECT 5.410 0.610 5.640 0.760 ;
        RECT 5.410 0.760 5.580 1.595 ;
        RECT 5.410 1.595 5.695 1.770 ;
        RECT 5.525 1.770 5.695 1.995 ;
    END
  END X_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 5.980 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 6.170 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
        RECT 0.745 0.085 0.915 0.610 ;
        RECT 5.065 0.085 5.235 0.610 ;
        RECT 3.855 0.255 4.025 0.485 ;
        RECT 3.840 0.485 4.025 0.510 ;
        RECT 3.825 0.510 4.025 0.585 ;
        RECT 3.825 0.585 4.010 0.610 ;
        RECT 3.825 0.610 3.995 0.680 ;
        RECT 5.065 0.795 5.235 0.850 ;
        RECT 4.745 0.850 5.235 1.020 ;
        RECT 5.065 1.020 5.235 1.125 ;
        RECT 0.745 0.855 0.915 1.020 ;
        RECT 0.745 1.020 1.235 1.190 ;
        RECT 1.955 0.255 2.125 0.435 ;
        RECT 1.910 0.435 2.125 0.510 ;
        RECT 1.870 0.510 2.125 0.585 ;
        RECT 1.870 0.585 2.085 0.660 ;
        RECT 1.870 0.660 2.040 1.190 ;
        RECT 1.180 1.445 1.350 1.690 ;
        RECT 1.180 1.690 1.435 1.865 ;
        RECT 1.265 1.865 1.435 2.100 ;
        RECT 1.870 1.700 2.040 1.735 ;
        RECT 1.870 1.735 2.095 1.770 ;
        RECT 1.870 1.770 2.125 1.870 ;
        RECT 1.900 1.870 2.125 1.905 ;
        RECT 1.955 1.905 2.125 2.100 ;
        RECT 3.280 1.700 3.565 1.705 ;
        RECT 3.220 1.705 3.565 1.770 ;
        RECT 3.165 1.770 3.565 1.870 ;
        RECT 3.165 1.870 3.395 1.935 ;
        RECT 3.165 1.935 3.335 2.100 ;
        RECT 3.825 1.360 3.995 1.690 ;
        RECT 3.825 1.690 4.025 1.865 ;
        RECT 3.855 1.865 4.025 2.100 ;
        RECT 0.745 1.495 0.915 2.295 ;
        RECT 5.065 1.495 5.235 2.295 ;
        RECT 0.000 2.295 5.980 2.465 ;
      LAYER met1 ;
        RECT 3.765 0.480 4.055 0.710 ;
        RECT 3.825 0.710 3.995 0.850 ;
        RECT 4.685 0.820 4.975 0.850 ;
        RECT 3.825 0.850 4.975 1.020 ;
        RECT 4.685 1.020 4.975 1.050 ;
        RECT 3.825 1.020 3.995 1.330 ;
        RECT 3.765 1.330 4.055 1.560 ;
        RECT 1.005 0.990 1.295 1.020 ;
        RECT 1.810 0.990 2.100 1.020 ;
        RECT 1.005 1.020 2.100 1.190 ;
        RECT 1.005 1.190 1.295 1.220 ;
        RECT 1.810 1.190 2.100 1.220 ;
        RECT 1.870 1.220 2.040 1.670 ;
        RECT 1.810 1.670 2.100 1.900 ;
  END
END bowl_and2dr_1

END LIBRARY
