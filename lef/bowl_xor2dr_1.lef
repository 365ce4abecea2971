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
        RECT 3.135 0.310 3.305 0.425 ;
        RECT 2.905 0.425 3.305 0.530 ;
        RECT 2.905 0.530 3.415 0.595 ;
        RECT 3.135 0.595 3.420 0.640 ;
        RECT 3.140 0.640 3.420 0.680 ;
        RECT 3.140 0.680 3.880 0.705 ;
        RECT 3.250 0.705 3.880 0.850 ;
      LAYER met1 ;
        RECT 2.845 0.395 3.135 0.595 ;
        RECT 2.215 0.595 3.135 0.625 ;
        RECT 2.215 0.625 3.075 0.765 ;
        RECT 2.215 0.765 2.385 0.905 ;
        RECT 2.040 0.905 2.385 1.105 ;
        RECT 2.040 1.105 2.330 1.135 ;
        RECT 3.650 0.650 3.940 0.680 ;
        RECT 3.650 0.680 4.960 0.850 ;
        RECT 3.650 0.850 3.940 0.880 ;
        RECT 4.790 0.850 4.960 1.160 ;
        RECT 4.790 1.160 5.265 1.360 ;
        RECT 4.975 1.360 5.265 1.390 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.235 0.310 1.405 0.515 ;
        RECT 1.205 0.515 1.405 0.595 ;
        RECT 1.065 0.595 1.405 0.640 ;
        RECT 1.065 0.640 1.380 0.720 ;
        RECT 1.065 0.720 1.350 0.765 ;
        RECT 1.065 0.765 1.235 1.275 ;
      LAYER met1 ;
        RECT 5.145 0.480 5.435 0.510 ;
        RECT 5.145 0.510 5.605 0.710 ;
        RECT 3.665 1.500 3.955 1.530 ;
        RECT 5.435 0.710 5.605 1.530 ;
        RECT 3.665 1.530 5.605 1.700 ;
        RECT 3.665 1.700 3.955 1.730 ;
        RECT 1.005 1.075 1.295 1.305 ;
        RECT 1.065 1.305 1.235 1.615 ;
        RECT 1.065 1.615 1.810 1.785 ;
        RECT 2.830 1.755 3.120 1.785 ;
        RECT 1.640 1.785 3.120 1.955 ;
        RECT 2.830 1.955 3.120 1.985 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.330 0.935 4.500 1.105 ;
        RECT 3.840 1.105 4.500 1.275 ;
      LAYER met1 ;
        RECT 2.845 0.905 3.135 1.020 ;
        RECT 2.845 1.020 3.665 1.075 ;
        RECT 2.845 1.075 4.070 1.135 ;
        RECT 2.905 1.135 4.070 1.190 ;
        RECT 3.495 1.190 4.070 1.275 ;
        RECT 3.780 1.275 4.070 1.305 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.480 0.975 1.650 1.105 ;
        RECT 1.480 1.105 1.695 1.275 ;
        RECT 1.480 1.275 1.650 1.305 ;
      LAYER met1 ;
        RECT 1.465 1.075 1.755 1.275 ;
        RECT 1.465 1.275 2.270 1.305 ;
        RECT 1.525 1.305 2.270 1.445 ;
        RECT 3.075 1.330 3.365 1.445 ;
        RECT 2.100 1.445 3.365 1.560 ;
        RECT 2.100 1.560 3.305 1.615 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.255 0.280 0.425 0.450 ;
        RECT 0.200 0.450 0.425 0.595 ;
        RECT 0.145 0.595 0.425 0.610 ;
        RECT 0.145 0.610 0.370 0.805 ;
        RECT 0.145 0.805 0.405 0.850 ;
        RECT 0.145 0.850 0.425 0.935 ;
        RECT 0.165 0.935 0.425 0.980 ;
        RECT 0.255 0.980 0.425 1.995 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.015 0.280 6.185 0.515 ;
        RECT 6.015 0.515 6.295 0.850 ;
        RECT 6.010 0.850 6.295 0.935 ;
        RECT 6.010 0.935 6.240 1.015 ;
        RECT 6.010 1.015 6.180 1.595 ;
        RECT 6.010 1.595 6.185 1.770 ;
        RECT 6.015 1.770 6.185 1.995 ;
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
        RECT 0.715 0.085 0.885 0.610 ;
        RECT 5.555 0.085 5.725 0.610 ;
        RECT 5.035 0.310 5.205 0.510 ;
        RECT 5.035 0.510 5.375 0.640 ;
        RECT 5.090 0.640 5.375 0.680 ;
        RECT 0.600 0.795 0.770 0.850 ;
        RECT 0.600 0.850 0.775 1.020 ;
        RECT 0.600 1.020 0.770 1.125 ;
        RECT 2.890 0.855 3.060 0.935 ;
        RECT 2.890 0.935 3.075 1.105 ;
        RECT 2.890 1.105 3.060 1.185 ;
        RECT 3.495 1.035 3.665 1.105 ;
        RECT 3.480 1.105 3.665 1.190 ;
        RECT 3.250 1.190 3.665 1.360 ;
        RECT 3.135 1.360 3.665 1.365 ;
        RECT 3.135 1.365 3.420 1.530 ;
        RECT 2.100 0.935 2.270 1.275 ;
        RECT 1.940 1.275 2.270 1.360 ;
        RECT 1.870 1.360 2.270 1.445 ;
        RECT 1.755 1.445 2.110 1.530 ;
        RECT 1.755 1.530 2.040 1.615 ;
        RECT 1.755 1.615 1.925 1.700 ;
        RECT 1.295 1.700 1.925 1.740 ;
        RECT 1.235 1.740 1.925 1.870 ;
        RECT 1.235 1.870 1.405 2.070 ;
        RECT 2.185 0.310 2.355 0.425 ;
        RECT 1.710 0.425 2.355 0.530 ;
        RECT 1.710 0.530 2.495 0.595 ;
        RECT 2.185 0.595 2.615 0.640 ;
        RECT 1.710 0.595 1.880 0.680 ;
        RECT 2.190 0.640 2.615 0.705 ;
        RECT 2.330 0.705 2.615 0.765 ;
        RECT 2.445 0.765 2.615 1.020 ;
        RECT 2.445 1.020 2.715 1.190 ;
        RECT 2.545 1.190 2.715 1.275 ;
        RECT 2.545 1.275 2.730 1.700 ;
        RECT 2.255 1.700 2.715 1.740 ;
        RECT 2.185 1.740 2.715 1.870 ;
        RECT 2.185 1.870 2.430 1.910 ;
        RECT 2.185 1.910 2.355 2.070 ;
        RECT 3.725 1.530 3.895 1.700 ;
        RECT 3.250 1.700 3.895 1.705 ;
        RECT 3.190 1.705 3.895 1.740 ;
        RECT 3.135 1.740 3.895 1.785 ;
        RECT 2.890 1.785 3.895 1.870 ;
        RECT 2.890 1.870 3.365 1.905 ;
        RECT 2.890 1.905 3.305 1.955 ;
        RECT 3.135 1.955 3.305 2.070 ;
        RECT 4.085 0.310 4.255 0.530 ;
        RECT 4.085 0.530 4.335 0.595 ;
        RECT 4.085 0.595 4.845 0.640 ;
        RECT 4.090 0.640 4.845 0.705 ;
        RECT 4.170 0.705 4.845 0.765 ;
        RECT 4.675 0.765 4.845 0.850 ;
        RECT 5.555 0.795 5.725 0.850 ;
        RECT 4.675 0.850 5.725 1.020 ;
        RECT 5.555 1.020 5.725 1.125 ;
        RECT 4.675 1.020 4.845 1.445 ;
        RECT 4.170 1.445 4.845 1.615 ;
        RECT 4.170 1.615 4.340 1.635 ;
        RECT 4.125 1.635 4.340 1.740 ;
        RECT 4.085 1.740 4.340 1.785 ;
        RECT 4.085 1.785 4.300 1.890 ;
        RECT 4.085 1.890 4.255 2.070 ;
        RECT 5.035 1.190 5.205 2.070 ;
        RECT 0.715 1.495 0.885 2.295 ;
        RECT 5.555 1.495 5.725 2.295 ;
        RECT 0.000 2.295 6.440 2.465 ;
      LAYER met1 ;
        RECT 1.650 0.480 1.940 0.680 ;
        RECT 0.605 0.680 1.940 0.710 ;
        RECT 0.605 0.710 1.880 0.820 ;
        RECT 0.545 0.820 1.880 0.850 ;
        RECT 0.545 0.850 0.835 1.050 ;
  END
END bowl_xor2dr_1

END LIBRARY
