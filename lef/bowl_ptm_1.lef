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
        RECT 0.345 0.255 0.515 0.445 ;
        RECT 0.300 0.445 0.515 0.510 ;
        RECT 0.260 0.510 0.515 0.595 ;
        RECT 0.260 0.595 0.475 0.660 ;
        RECT 0.260 0.660 0.430 1.690 ;
        RECT 0.260 1.690 0.515 1.865 ;
        RECT 0.345 1.865 0.515 2.100 ;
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
      LAYER met1 ;
        RECT 2.040 0.395 2.330 0.425 ;
        RECT 2.040 0.425 2.615 0.625 ;
        RECT 2.445 0.625 2.615 1.215 ;
        RECT 2.415 1.215 2.645 1.505 ;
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
      LAYER met1 ;
        RECT 1.580 0.395 1.870 0.425 ;
        RECT 0.950 0.425 1.870 0.595 ;
        RECT 1.580 0.595 1.870 0.625 ;
        RECT 0.950 0.595 1.120 1.415 ;
        RECT 0.660 1.415 1.120 1.615 ;
        RECT 0.660 1.615 0.950 1.645 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.725 1.240 1.895 1.420 ;
        RECT 1.680 1.420 1.895 1.530 ;
        RECT 1.640 1.530 1.895 1.570 ;
        RECT 1.640 1.570 1.855 1.680 ;
        RECT 1.640 1.680 1.810 1.955 ;
      LAYER met1 ;
        RECT 0.575 0.790 0.805 0.850 ;
        RECT 0.345 0.850 0.805 1.080 ;
        RECT 0.345 1.080 0.515 1.785 ;
        RECT 1.580 1.755 1.870 1.785 ;
        RECT 0.345 1.785 1.870 1.955 ;
        RECT 1.580 1.955 1.870 1.985 ;
    END
  END S_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.705 0.280 2.875 0.425 ;
        RECT 2.705 0.425 2.990 0.595 ;
        RECT 2.705 0.595 2.875 0.610 ;
      LAYER met1 ;
        RECT 2.760 0.395 3.050 0.625 ;
        RECT 2.820 0.625 2.990 1.300 ;
        RECT 2.790 1.300 3.020 1.590 ;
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
        RECT 0.805 0.705 0.975 0.850 ;
        RECT 0.605 0.850 0.975 1.020 ;
        RECT 0.805 1.020 0.975 1.035 ;
        RECT 1.640 0.425 1.810 0.650 ;
        RECT 1.640 0.650 1.885 0.705 ;
        RECT 1.640 0.705 1.895 0.765 ;
        RECT 1.650 0.765 1.895 0.820 ;
        RECT 1.725 0.820 1.895 1.035 ;
        RECT 2.705 0.780 2.875 0.850 ;
        RECT 2.100 0.850 2.875 1.020 ;
        RECT 2.705 1.020 2.875 1.110 ;
        RECT 2.820 1.360 2.990 1.535 ;
        RECT 2.760 1.535 2.990 1.665 ;
        RECT 2.705 1.665 2.990 1.700 ;
        RECT 2.705 1.700 2.935 1.830 ;
        RECT 2.705 1.830 2.875 1.995 ;
        RECT 1.265 0.255 1.435 0.435 ;
        RECT 1.220 0.435 1.435 0.510 ;
        RECT 1.180 0.510 1.435 0.585 ;
        RECT 1.180 0.585 1.395 0.660 ;
        RECT 1.180 0.660 1.350 0.850 ;
        RECT 1.180 0.850 1.465 1.020 ;
        RECT 1.180 1.020 1.350 1.690 ;
        RECT 1.180 1.690 1.435 1.865 ;
        RECT 1.265 1.865 1.435 2.100 ;
        RECT 2.330 1.275 2.615 1.445 ;
        RECT 2.330 1.445 2.500 1.615 ;
        RECT 2.255 1.615 2.500 1.770 ;
        RECT 2.185 1.770 2.500 1.785 ;
        RECT 2.185 1.785 2.430 1.940 ;
        RECT 2.185 1.940 2.355 2.100 ;
        RECT 3.165 1.495 3.335 2.295 ;
        RECT 0.000 2.295 3.680 2.465 ;
      LAYER met1 ;
        RECT 1.265 0.790 1.495 0.850 ;
        RECT 2.070 0.790 2.300 0.850 ;
        RECT 1.265 0.850 2.300 1.020 ;
        RECT 1.265 1.020 1.495 1.080 ;
        RECT 2.070 1.020 2.300 1.080 ;
  END
END bowl_ptm_1

END LIBRARY
