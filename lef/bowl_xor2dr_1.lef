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
        RECT 3.135 0.255 3.305 0.340 ;
        RECT 2.560 0.340 3.305 0.425 ;
        RECT 2.560 0.425 3.880 0.510 ;
        RECT 2.905 0.510 3.880 0.595 ;
        RECT 2.560 0.510 2.730 0.765 ;
        RECT 2.445 0.765 2.730 0.935 ;
        RECT 2.330 0.935 2.615 1.105 ;
        RECT 1.985 1.105 2.500 1.275 ;
        RECT 1.985 1.275 2.155 1.360 ;
        RECT 1.755 1.360 2.155 1.530 ;
        RECT 1.755 1.530 1.925 1.700 ;
        RECT 1.410 1.700 1.925 1.705 ;
        RECT 1.350 1.705 1.925 1.770 ;
        RECT 1.295 1.770 1.925 1.870 ;
        RECT 1.295 1.870 1.525 1.935 ;
        RECT 1.295 1.935 1.465 2.100 ;
      LAYER met1 ;
        RECT 3.650 0.395 3.940 0.625 ;
        RECT 3.710 0.625 3.880 1.190 ;
        RECT 4.945 1.130 5.175 1.190 ;
        RECT 3.710 1.190 5.175 1.360 ;
        RECT 4.945 1.360 5.175 1.420 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.295 0.255 1.465 0.420 ;
        RECT 1.295 0.420 1.470 0.425 ;
        RECT 1.295 0.425 1.695 0.585 ;
        RECT 1.405 0.585 1.695 0.590 ;
        RECT 1.410 0.590 1.695 0.595 ;
      LAYER met1 ;
        RECT 1.465 0.395 1.755 0.425 ;
        RECT 1.465 0.425 2.615 0.595 ;
        RECT 1.465 0.595 1.755 0.625 ;
        RECT 2.445 0.595 2.615 0.935 ;
        RECT 2.445 0.935 3.075 1.105 ;
        RECT 2.905 1.105 3.075 1.330 ;
        RECT 2.845 1.330 3.135 1.560 ;
        RECT 4.915 0.395 5.205 0.510 ;
        RECT 4.915 0.510 5.490 0.625 ;
        RECT 4.975 0.625 5.490 0.680 ;
        RECT 3.680 1.555 3.910 1.615 ;
        RECT 5.320 0.680 5.490 1.615 ;
        RECT 3.680 1.615 5.490 1.785 ;
        RECT 3.680 1.785 3.910 1.845 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.135 0.765 3.995 0.795 ;
        RECT 2.905 0.795 3.995 0.935 ;
        RECT 2.905 0.935 3.305 1.020 ;
        RECT 3.825 0.935 3.995 1.020 ;
        RECT 4.285 0.765 4.455 1.020 ;
        RECT 2.905 1.020 3.075 1.125 ;
        RECT 3.825 1.020 4.455 1.190 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.695 0.935 ;
        RECT 1.525 0.935 1.695 1.105 ;
      LAYER met1 ;
        RECT 0.660 0.680 1.235 0.735 ;
        RECT 0.660 0.735 1.295 0.850 ;
        RECT 1.005 0.850 1.295 0.965 ;
        RECT 3.335 1.130 3.565 1.420 ;
        RECT 0.660 0.850 0.830 1.700 ;
        RECT 3.365 1.420 3.535 1.700 ;
        RECT 0.660 1.700 1.925 1.785 ;
        RECT 2.790 1.700 3.535 1.785 ;
        RECT 0.660 1.785 3.535 1.870 ;
        RECT 1.755 1.870 2.960 1.955 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.315 0.280 0.485 0.485 ;
        RECT 0.285 0.485 0.485 0.595 ;
        RECT 0.260 0.595 0.485 0.610 ;
        RECT 0.260 0.610 0.460 0.720 ;
        RECT 0.260 0.720 0.430 0.765 ;
        RECT 0.145 0.765 0.430 0.935 ;
        RECT 0.260 0.935 0.430 1.595 ;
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
        RECT 5.955 0.425 6.295 0.445 ;
        RECT 5.895 0.445 6.295 0.595 ;
        RECT 5.840 0.595 6.125 0.610 ;
        RECT 5.840 0.610 6.070 0.760 ;
        RECT 5.840 0.760 6.010 1.595 ;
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
        RECT 4.975 0.255 5.145 0.595 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.775 0.085 0.945 0.610 ;
        RECT 5.495 0.085 5.665 0.610 ;
        RECT 2.215 0.255 2.385 0.420 ;
        RECT 2.100 0.420 2.385 0.510 ;
        RECT 1.985 0.510 2.385 0.585 ;
        RECT 1.985 0.585 2.270 0.680 ;
        RECT 1.985 0.680 2.155 0.935 ;
        RECT 0.660 0.935 0.830 1.105 ;
        RECT 0.660 1.105 1.350 1.275 ;
        RECT 1.180 1.275 1.350 1.445 ;
        RECT 3.480 1.115 3.650 1.190 ;
        RECT 3.365 1.190 3.650 1.360 ;
        RECT 3.480 1.360 3.650 1.445 ;
        RECT 2.330 1.445 2.500 1.770 ;
        RECT 2.215 1.770 2.500 1.935 ;
        RECT 2.215 1.935 2.385 2.100 ;
        RECT 2.905 1.360 3.190 1.530 ;
        RECT 3.020 1.530 3.190 1.655 ;
        RECT 3.020 1.655 3.285 1.700 ;
        RECT 3.710 1.615 3.880 1.700 ;
        RECT 3.020 1.700 3.880 1.785 ;
        RECT 3.040 1.785 3.880 1.830 ;
        RECT 3.135 1.830 3.880 1.870 ;
        RECT 3.135 1.870 3.305 2.100 ;
        RECT 4.055 0.255 4.225 0.420 ;
        RECT 4.055 0.420 4.230 0.425 ;
        RECT 4.055 0.425 4.800 0.585 ;
        RECT 4.165 0.585 4.800 0.590 ;
        RECT 4.170 0.590 4.800 0.595 ;
        RECT 4.630 0.595 4.800 0.765 ;
        RECT 4.630 0.765 5.375 0.795 ;
        RECT 4.630 0.795 5.665 0.935 ;
        RECT 5.205 0.935 5.665 1.020 ;
        RECT 5.495 1.020 5.665 1.125 ;
        RECT 4.630 0.935 4.800 1.615 ;
        RECT 4.170 1.615 4.800 1.620 ;
        RECT 4.110 1.620 4.800 1.770 ;
        RECT 4.055 1.770 4.800 1.785 ;
        RECT 4.055 1.785 4.285 1.935 ;
        RECT 4.055 1.935 4.225 2.100 ;
        RECT 4.975 1.190 5.145 2.100 ;
        RECT 0.775 1.495 0.945 2.295 ;
        RECT 5.495 1.495 5.665 2.295 ;
        RECT 0.000 2.295 6.440 2.465 ;
      LAYER met1 ;
        RECT 1.925 0.735 2.215 0.765 ;
        RECT 1.925 0.765 2.270 0.965 ;
        RECT 1.120 1.245 1.410 1.275 ;
        RECT 2.100 0.965 2.270 1.275 ;
        RECT 1.120 1.275 2.270 1.415 ;
        RECT 1.120 1.415 2.560 1.445 ;
        RECT 1.120 1.445 1.410 1.475 ;
        RECT 2.100 1.445 2.560 1.615 ;
        RECT 2.270 1.615 2.560 1.645 ;
  END
END bowl_xor2dr_1

END LIBRARY
