# bowl_xor2dr_1: generated from its GDS by bowl.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bowl_xor2dr_1
  CLASS CORE ;
  FOREIGN bowl_xor2dr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.380 ;
  SYMMETRY X Y ;
  SITE bowl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.295 0.255 1.465 1.530 ;
      LAYER met1 ;
        RECT 4.915 0.480 5.205 0.510 ;
        RECT 3.825 0.510 5.205 0.680 ;
        RECT 4.915 0.680 5.205 0.710 ;
        RECT 3.825 0.680 3.995 1.130 ;
        RECT 3.795 1.130 4.025 1.420 ;
        RECT 1.235 1.330 1.525 1.445 ;
        RECT 2.615 1.415 2.905 1.445 ;
        RECT 1.235 1.445 2.905 1.560 ;
        RECT 1.295 1.560 2.905 1.615 ;
        RECT 2.615 1.615 2.905 1.645 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.135 0.255 3.305 0.595 ;
      LAYER met1 ;
        RECT 3.075 0.395 3.365 0.425 ;
        RECT 3.075 0.425 3.650 0.625 ;
        RECT 4.170 1.190 4.685 1.245 ;
        RECT 4.170 1.245 4.745 1.475 ;
        RECT 3.480 0.625 3.650 1.615 ;
        RECT 4.170 1.475 4.340 1.615 ;
        RECT 1.120 1.755 1.410 1.785 ;
        RECT 3.480 1.615 4.340 1.785 ;
        RECT 1.120 1.785 3.650 1.955 ;
        RECT 1.120 1.955 1.410 1.985 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 0.935 1.925 1.275 ;
      LAYER met1 ;
        RECT 1.695 1.075 1.985 1.105 ;
        RECT 1.695 1.105 3.305 1.130 ;
        RECT 1.695 1.130 3.335 1.275 ;
        RECT 1.695 1.275 1.985 1.305 ;
        RECT 3.105 1.275 3.335 1.420 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.675 0.755 2.845 0.765 ;
        RECT 2.675 0.765 3.995 0.850 ;
        RECT 4.285 0.775 4.455 0.850 ;
        RECT 2.675 0.850 4.455 0.935 ;
        RECT 3.825 0.935 4.455 1.020 ;
        RECT 2.675 0.935 2.845 1.085 ;
        RECT 4.285 1.020 4.455 1.105 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.315 0.280 0.485 0.425 ;
        RECT 0.260 0.425 0.485 0.610 ;
        RECT 0.260 0.610 0.430 1.595 ;
        RECT 0.260 1.595 0.485 1.770 ;
        RECT 0.315 1.770 0.485 1.995 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.955 0.280 6.125 0.425 ;
        RECT 5.840 0.425 6.125 0.610 ;
        RECT 5.840 0.610 6.010 1.595 ;
        RECT 5.840 1.595 6.125 1.770 ;
        RECT 5.955 1.770 6.125 1.995 ;
    END
  END X_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 6.440 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 6.630 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.775 0.085 0.945 0.610 ;
        RECT 5.495 0.085 5.665 0.610 ;
        RECT 4.975 0.255 5.145 0.680 ;
        RECT 0.775 0.795 0.945 0.850 ;
        RECT 0.775 0.850 1.120 1.020 ;
        RECT 0.775 1.020 0.945 1.125 ;
        RECT 4.055 0.255 4.225 0.420 ;
        RECT 4.055 0.420 4.230 0.425 ;
        RECT 4.055 0.425 4.800 0.585 ;
        RECT 4.165 0.585 4.800 0.590 ;
        RECT 4.170 0.590 4.800 0.595 ;
        RECT 4.630 0.595 4.800 0.850 ;
        RECT 5.495 0.795 5.665 0.850 ;
        RECT 4.630 0.850 5.665 1.020 ;
        RECT 5.495 1.020 5.665 1.125 ;
        RECT 4.975 1.020 5.145 1.190 ;
        RECT 3.365 1.115 3.535 1.190 ;
        RECT 3.135 1.190 3.535 1.360 ;
        RECT 3.365 1.360 3.535 1.445 ;
        RECT 1.295 1.770 1.465 1.785 ;
        RECT 1.180 1.785 1.465 1.955 ;
        RECT 1.295 1.955 1.465 2.100 ;
        RECT 2.215 0.255 2.385 0.420 ;
        RECT 2.155 0.420 2.385 0.510 ;
        RECT 1.755 0.510 2.385 0.680 ;
        RECT 2.215 0.680 2.385 0.850 ;
        RECT 2.215 0.850 2.500 1.020 ;
        RECT 2.330 1.020 2.500 1.620 ;
        RECT 2.270 1.620 2.500 1.770 ;
        RECT 2.215 1.770 2.500 1.785 ;
        RECT 2.215 1.785 2.445 1.935 ;
        RECT 2.215 1.935 2.385 2.100 ;
        RECT 3.710 1.190 3.995 1.360 ;
        RECT 2.675 1.445 2.845 1.615 ;
        RECT 3.710 1.360 3.880 1.615 ;
        RECT 2.675 1.615 3.880 1.785 ;
        RECT 3.135 1.785 3.365 1.935 ;
        RECT 3.135 1.935 3.305 2.100 ;
        RECT 4.055 1.770 4.225 1.870 ;
        RECT 4.515 1.700 4.685 1.870 ;
        RECT 4.055 1.870 4.685 2.040 ;
        RECT 4.055 2.040 4.225 2.100 ;
        RECT 4.515 1.275 4.685 1.360 ;
        RECT 4.515 1.360 5.030 1.530 ;
        RECT 4.860 1.530 5.030 1.690 ;
        RECT 4.860 1.690 5.145 1.865 ;
        RECT 4.975 1.865 5.145 2.100 ;
        RECT 0.775 1.495 0.945 2.295 ;
        RECT 5.495 1.495 5.665 2.295 ;
        RECT 0.000 2.295 6.440 2.465 ;
      LAYER met1 ;
        RECT 1.695 0.480 1.985 0.710 ;
        RECT 1.695 0.710 1.925 0.765 ;
        RECT 0.950 0.765 1.925 0.820 ;
        RECT 0.890 0.820 1.925 0.935 ;
        RECT 0.890 0.935 1.180 1.050 ;
        RECT 4.915 0.990 5.205 1.220 ;
        RECT 4.975 1.220 5.145 1.615 ;
        RECT 4.515 1.615 5.145 1.640 ;
        RECT 4.485 1.640 5.145 1.785 ;
        RECT 4.485 1.785 4.715 1.930 ;
  END
END bowl_xor2dr_1

END LIBRARY
