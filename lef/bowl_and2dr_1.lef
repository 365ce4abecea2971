# bowl_and2dr_1: generated from its GDS by bowl.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bowl_and2dr_1
  CLASS CORE ;
  FOREIGN bowl_and2dr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.380 ;
  SYMMETRY X Y ;
  SITE bowl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.295 1.740 5.465 1.785 ;
        RECT 5.205 1.785 5.465 1.955 ;
        RECT 5.295 1.955 5.465 2.070 ;
      LAYER met1 ;
        RECT 6.440 0.705 6.670 0.995 ;
        RECT 6.470 0.995 6.640 1.190 ;
        RECT 6.175 1.190 6.640 1.360 ;
        RECT 6.175 1.360 6.345 1.530 ;
        RECT 5.205 1.530 6.345 1.700 ;
        RECT 5.205 1.700 5.435 1.755 ;
        RECT 5.145 1.755 5.435 1.985 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.055 0.310 4.225 0.340 ;
        RECT 3.925 0.340 4.225 0.355 ;
        RECT 3.875 0.355 4.225 0.425 ;
        RECT 3.825 0.425 4.225 0.595 ;
        RECT 4.055 0.595 4.225 0.640 ;
      LAYER met1 ;
        RECT 3.765 0.395 4.055 0.510 ;
        RECT 3.710 0.510 4.055 0.625 ;
        RECT 3.710 0.625 3.995 0.680 ;
        RECT 2.960 1.075 3.250 1.105 ;
        RECT 3.710 0.680 3.880 1.105 ;
        RECT 2.960 1.105 3.880 1.275 ;
        RECT 2.960 1.275 3.250 1.305 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.060 0.835 6.230 0.850 ;
        RECT 6.010 0.850 6.230 1.020 ;
        RECT 6.060 1.020 6.230 1.050 ;
        RECT 6.060 1.050 6.335 1.105 ;
        RECT 6.060 1.105 6.575 1.165 ;
        RECT 6.070 1.165 6.575 1.220 ;
        RECT 6.175 1.220 6.575 1.275 ;
        RECT 6.405 1.275 6.575 1.345 ;
        RECT 6.405 1.345 6.705 1.520 ;
        RECT 6.535 1.520 6.705 1.785 ;
        RECT 6.535 1.785 6.755 1.955 ;
        RECT 6.535 1.955 6.705 2.090 ;
      LAYER met1 ;
        RECT 5.260 0.735 5.550 0.765 ;
        RECT 4.170 0.765 6.180 0.790 ;
        RECT 4.140 0.790 6.180 0.820 ;
        RECT 4.140 0.820 6.240 0.935 ;
        RECT 5.260 0.935 5.550 0.965 ;
        RECT 5.950 0.935 6.240 1.050 ;
        RECT 4.140 0.935 4.370 1.080 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.815 0.345 2.985 0.505 ;
        RECT 2.745 0.505 2.985 0.595 ;
        RECT 2.570 0.595 2.985 0.675 ;
        RECT 2.570 0.675 2.915 0.765 ;
        RECT 2.570 0.765 2.740 0.850 ;
        RECT 2.560 0.850 2.740 0.935 ;
        RECT 2.455 0.935 2.740 1.020 ;
        RECT 2.455 1.020 2.730 1.105 ;
        RECT 2.445 1.105 2.625 1.265 ;
        RECT 2.445 1.265 2.615 1.275 ;
      LAYER met1 ;
        RECT 2.385 1.075 2.675 1.305 ;
        RECT 2.445 1.305 2.675 1.360 ;
        RECT 2.445 1.360 2.740 1.445 ;
        RECT 3.650 1.415 3.940 1.445 ;
        RECT 2.445 1.445 3.940 1.530 ;
        RECT 2.570 1.530 3.940 1.615 ;
        RECT 3.650 1.615 3.940 1.645 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.575 0.255 1.745 0.425 ;
        RECT 1.525 0.425 1.745 0.585 ;
        RECT 1.525 0.585 1.695 0.595 ;
      LAYER met1 ;
        RECT 1.465 0.395 1.755 0.625 ;
        RECT 1.525 0.625 1.695 0.765 ;
        RECT 0.720 0.765 1.695 0.935 ;
        RECT 0.720 0.935 0.890 1.530 ;
        RECT 1.170 1.500 1.460 1.530 ;
        RECT 0.720 1.530 1.460 1.700 ;
        RECT 1.170 1.700 1.460 1.730 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.255 0.365 0.465 ;
        RECT 0.170 0.465 0.365 0.510 ;
        RECT 0.145 0.510 0.365 0.585 ;
        RECT 0.145 0.585 0.340 0.630 ;
        RECT 0.145 0.630 0.315 1.595 ;
        RECT 0.145 1.595 0.365 1.770 ;
        RECT 0.195 1.770 0.365 1.995 ;
    END
  END X_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 6.900 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.130 7.090 2.570 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 1.130 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.885 0.085 1.055 0.580 ;
        RECT 4.575 0.345 4.745 0.425 ;
        RECT 4.575 0.425 5.030 0.595 ;
        RECT 4.575 0.595 4.745 0.675 ;
        RECT 5.295 0.345 5.465 0.550 ;
        RECT 5.295 0.550 5.470 0.595 ;
        RECT 5.295 0.595 5.490 0.675 ;
        RECT 5.315 0.675 5.490 0.720 ;
        RECT 5.320 0.720 5.490 0.935 ;
        RECT 6.535 0.310 6.705 0.505 ;
        RECT 6.500 0.505 6.705 0.595 ;
        RECT 6.470 0.595 6.705 0.640 ;
        RECT 6.470 0.640 6.675 0.730 ;
        RECT 6.470 0.730 6.640 0.935 ;
        RECT 3.810 0.835 3.980 0.850 ;
        RECT 3.810 0.850 4.340 1.020 ;
        RECT 3.810 1.020 3.980 1.165 ;
        RECT 0.770 0.935 0.940 1.105 ;
        RECT 0.770 1.105 1.285 1.275 ;
        RECT 1.230 1.530 1.580 1.595 ;
        RECT 1.230 1.595 1.745 1.700 ;
        RECT 1.410 1.700 1.745 1.770 ;
        RECT 1.575 1.770 1.745 1.995 ;
        RECT 2.095 0.345 2.265 0.515 ;
        RECT 2.040 0.515 2.265 0.595 ;
        RECT 1.985 0.595 2.395 0.765 ;
        RECT 1.460 0.775 1.630 0.850 ;
        RECT 1.985 0.765 2.155 0.850 ;
        RECT 1.460 0.850 2.155 1.020 ;
        RECT 1.460 1.020 1.630 1.105 ;
        RECT 1.985 1.020 2.155 1.675 ;
        RECT 1.985 1.675 2.260 1.740 ;
        RECT 1.985 1.740 2.265 1.785 ;
        RECT 1.990 1.785 2.265 1.850 ;
        RECT 2.095 1.850 2.265 2.070 ;
        RECT 2.905 1.105 3.190 1.275 ;
        RECT 2.905 1.275 3.075 1.635 ;
        RECT 2.860 1.635 3.075 1.740 ;
        RECT 2.815 1.740 3.075 1.785 ;
        RECT 2.815 1.785 3.030 1.890 ;
        RECT 2.815 1.890 2.985 2.070 ;
        RECT 4.705 1.615 4.915 1.620 ;
        RECT 4.640 1.620 4.915 1.740 ;
        RECT 4.575 1.740 4.915 1.785 ;
        RECT 4.575 1.785 4.810 1.905 ;
        RECT 4.575 1.905 4.745 2.070 ;
        RECT 3.335 0.310 3.505 0.510 ;
        RECT 3.250 0.510 3.505 0.550 ;
        RECT 3.250 0.550 3.515 0.595 ;
        RECT 3.250 0.595 3.535 0.680 ;
        RECT 3.355 0.680 3.535 0.725 ;
        RECT 3.365 0.725 3.535 1.345 ;
        RECT 3.350 1.345 3.535 1.420 ;
        RECT 3.335 1.420 3.535 1.445 ;
        RECT 3.335 1.445 3.520 1.520 ;
        RECT 3.335 1.520 3.505 2.090 ;
        RECT 4.705 1.115 4.875 1.275 ;
        RECT 4.170 1.275 4.875 1.280 ;
        RECT 4.110 1.280 4.875 1.420 ;
        RECT 4.055 1.420 4.875 1.445 ;
        RECT 3.710 1.445 4.285 1.585 ;
        RECT 3.710 1.585 4.225 1.615 ;
        RECT 4.055 1.615 4.225 2.090 ;
        RECT 5.815 0.310 5.985 0.425 ;
        RECT 5.780 0.425 5.985 0.475 ;
        RECT 5.665 0.475 5.985 0.640 ;
        RECT 5.665 0.640 5.835 1.190 ;
        RECT 5.165 1.190 5.835 1.360 ;
        RECT 5.665 1.360 5.835 1.420 ;
        RECT 5.665 1.420 5.985 1.590 ;
        RECT 5.815 1.590 5.985 2.090 ;
        RECT 0.885 1.495 1.055 2.295 ;
        RECT 0.000 2.295 6.900 2.465 ;
      LAYER met1 ;
        RECT 4.800 0.395 5.090 0.425 ;
        RECT 5.720 0.395 6.010 0.425 ;
        RECT 4.800 0.425 6.010 0.595 ;
        RECT 4.800 0.595 5.090 0.625 ;
        RECT 5.720 0.595 6.010 0.625 ;
        RECT 3.190 0.480 3.480 0.510 ;
        RECT 2.165 0.565 2.455 0.595 ;
        RECT 2.685 0.510 3.480 0.595 ;
        RECT 2.165 0.595 3.480 0.680 ;
        RECT 3.190 0.680 3.480 0.710 ;
        RECT 2.165 0.680 2.855 0.765 ;
        RECT 2.165 0.765 2.455 0.795 ;
        RECT 1.055 1.075 1.345 1.105 ;
        RECT 5.105 1.160 5.395 1.190 ;
        RECT 1.055 1.105 1.810 1.275 ;
        RECT 1.055 1.275 1.345 1.305 ;
        RECT 4.745 1.190 5.395 1.360 ;
        RECT 5.105 1.360 5.395 1.390 ;
        RECT 4.745 1.360 4.915 1.585 ;
        RECT 4.685 1.585 4.975 1.685 ;
        RECT 1.640 1.275 1.810 1.785 ;
        RECT 4.645 1.685 4.975 1.785 ;
        RECT 1.640 1.785 4.975 1.815 ;
        RECT 1.640 1.815 4.785 1.915 ;
        RECT 1.640 1.915 4.745 1.955 ;
  END
END bowl_and2dr_1

END LIBRARY
