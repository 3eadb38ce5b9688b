VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;

SITE sky130_ulvls_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END sky130_ulvls_dbl

MACRO sky130_ulvls__tap_1
  CLASS CORE ;
  FOREIGN sky130_ulvls__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sky130_ulvls_dbl ;
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.400 0.460 3.740 ;
    END
  END VDDL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
        RECT 0.000 5.200 0.460 5.680 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.145 2.805 0.315 3.290 ;
        RECT 0.000 2.635 0.460 2.805 ;
        RECT 0.145 2.150 0.315 2.635 ;
        RECT 0.145 0.085 0.315 0.845 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.000 5.355 0.460 5.525 ;
        RECT 0.145 4.595 0.315 5.355 ;
  END
END sky130_ulvls__tap_1

MACRO sky130_ulvls__tie_1
  CLASS CORE ;
  FOREIGN sky130_ulvls__tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sky130_ulvls_dbl ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.128100 ;
    PORT
      LAYER met1 ;
        RECT 0.355 1.845 1.065 2.075 ;
        RECT 0.355 0.800 0.585 1.845 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.128100 ;
    PORT
      LAYER met1 ;
        RECT 0.805 0.620 1.035 1.380 ;
    END
  END LO
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.400 1.380 3.740 ;
    END
  END VDDL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
        RECT 0.000 5.200 1.380 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.305 ;
        RECT 0.000 4.135 1.380 5.440 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.835 1.795 1.005 2.125 ;
        RECT 0.305 0.860 0.635 1.030 ;
        RECT 0.835 0.295 1.005 1.595 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.385 1.795 0.555 2.635 ;
        RECT 0.385 0.085 0.555 0.625 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.000 5.355 1.380 5.525 ;
  END
END sky130_ulvls__tie_1

MACRO sky130_ulvls__fill_1
  CLASS CORE ;
  FOREIGN sky130_ulvls__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sky130_ulvls_dbl ;
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.400 0.460 3.740 ;
    END
  END VDDL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
        RECT 0.000 5.200 0.460 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 0.650 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.305 ;
        RECT 0.000 4.135 0.460 5.440 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 0.460 2.805 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.000 5.355 0.460 5.525 ;
  END
END sky130_ulvls__fill_1

MACRO sky130_ulvls__fill_2
  CLASS CORE ;
  FOREIGN sky130_ulvls__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sky130_ulvls_dbl ;
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.400 0.920 3.740 ;
    END
  END VDDL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 0.920 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
        RECT 0.000 5.200 0.920 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.110 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.305 ;
        RECT 0.000 4.135 0.920 5.440 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 0.920 2.805 ;
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.000 5.355 0.920 5.525 ;
  END
END sky130_ulvls__fill_2

MACRO sky130_ulvls__fill_4
  CLASS CORE ;
  FOREIGN sky130_ulvls__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sky130_ulvls_dbl ;
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.400 1.840 3.740 ;
    END
  END VDDL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
        RECT 0.000 5.200 1.840 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.305 ;
        RECT 0.000 4.135 1.840 5.440 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.840 2.805 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.000 5.355 1.840 5.525 ;
  END
END sky130_ulvls__fill_4

MACRO sky130_ulvls__lsbuf_wcm_1
  CLASS CORE ;
  FOREIGN sky130_ulvls__lsbuf_wcm_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sky130_ulvls_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.276000 ;
    PORT
      LAYER met1 ;
        RECT 1.985 1.620 2.275 2.300 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.359100 ;
    PORT
      LAYER met1 ;
        RECT 5.835 0.400 6.065 2.240 ;
    END
  END X
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.055 3.350 2.375 3.610 ;
      LAYER met2 ;
        RECT 0.000 3.400 6.900 3.740 ;
        RECT 2.055 3.350 2.375 3.400 ;
    END
  END VDDL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 5.295 2.960 5.525 3.465 ;
        RECT 0.000 2.480 6.900 2.960 ;
        RECT 5.360 1.590 5.590 2.480 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
        RECT 0.000 5.200 6.900 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 3.870 1.305 7.090 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 4.210 6.900 5.440 ;
        RECT 0.000 4.135 1.460 4.210 ;
        RECT 0.190 2.340 1.460 4.135 ;
        RECT 2.600 4.135 6.900 4.210 ;
        RECT 2.600 2.340 3.870 4.135 ;
        RECT 0.190 1.305 3.870 2.340 ;
        RECT 0.000 0.000 6.900 1.305 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 2.045 1.835 2.215 2.165 ;
        RECT 5.865 1.570 6.035 2.240 ;
        RECT 5.865 0.345 6.035 0.675 ;
        RECT 2.130 2.890 2.300 3.575 ;
        RECT 2.130 2.640 2.360 2.890 ;
        RECT 2.190 2.560 2.360 2.640 ;
        RECT 5.325 3.155 5.495 3.485 ;
        RECT 5.390 1.530 5.560 1.860 ;
        RECT 0.710 0.085 0.880 1.505 ;
        RECT 1.700 0.085 1.870 1.375 ;
        RECT 5.385 0.085 5.555 0.675 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.000 5.355 6.900 5.525 ;
        RECT 2.130 4.595 2.300 5.355 ;
        RECT 1.700 2.485 1.870 4.925 ;
        RECT 0.925 2.315 1.870 2.485 ;
        RECT 3.365 4.165 4.280 4.335 ;
        RECT 0.925 1.740 1.095 2.315 ;
        RECT 3.365 1.645 3.535 4.165 ;
        RECT 4.110 3.155 4.280 4.165 ;
        RECT 4.740 3.155 4.910 4.415 ;
        RECT 5.820 2.635 5.990 3.865 ;
        RECT 4.425 2.465 5.990 2.635 ;
        RECT 4.425 2.060 4.595 2.465 ;
        RECT 1.140 0.495 1.310 1.505 ;
        RECT 2.130 1.475 3.535 1.645 ;
        RECT 2.130 0.365 2.300 1.475 ;
        RECT 4.110 1.185 4.280 1.860 ;
        RECT 5.650 1.185 5.820 1.265 ;
        RECT 4.110 1.015 5.820 1.185 ;
        RECT 4.955 0.345 5.125 1.015 ;
        RECT 5.650 0.935 5.820 1.015 ;
      LAYER met1 ;
        RECT 4.365 1.115 4.655 2.340 ;
        RECT 1.080 0.885 4.655 1.115 ;
  END
END sky130_ulvls__lsbuf_wcm_1

MACRO sky130_ulvls__lsbuf_rwcm_1
  CLASS CORE ;
  FOREIGN sky130_ulvls__lsbuf_rwcm_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sky130_ulvls_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.339000 ;
    PORT
      LAYER met1 ;
        RECT 1.985 1.620 2.275 2.300 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.359100 ;
    PORT
      LAYER met1 ;
        RECT 5.870 0.400 6.100 2.240 ;
    END
  END X
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.055 3.350 2.375 3.610 ;
      LAYER met2 ;
        RECT 0.000 3.400 6.440 3.740 ;
        RECT 2.055 3.350 2.375 3.400 ;
    END
  END VDDL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
        RECT 0.000 5.200 6.440 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 3.870 1.305 6.630 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 4.210 6.440 5.440 ;
        RECT 0.000 4.135 1.460 4.210 ;
        RECT 0.190 2.200 1.460 4.135 ;
        RECT 2.600 4.135 6.440 4.210 ;
        RECT 2.600 2.200 3.870 4.135 ;
        RECT 0.190 1.305 3.870 2.200 ;
        RECT 0.000 0.000 6.440 1.305 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 2.045 1.835 2.215 2.165 ;
        RECT 5.900 1.570 6.070 2.240 ;
        RECT 5.900 0.345 6.070 0.675 ;
        RECT 2.130 3.300 2.300 3.575 ;
        RECT 2.130 3.130 2.375 3.300 ;
        RECT 2.205 2.445 2.375 3.130 ;
        RECT 4.540 3.510 4.710 3.865 ;
        RECT 4.540 3.155 4.790 3.510 ;
        RECT 4.540 2.635 4.710 3.155 ;
        RECT 5.390 2.240 5.560 2.805 ;
        RECT 5.390 1.530 5.640 2.240 ;
        RECT 0.710 0.085 0.880 1.505 ;
        RECT 3.120 0.085 3.290 0.675 ;
        RECT 5.470 0.085 5.640 0.675 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.000 5.355 6.440 5.525 ;
        RECT 2.130 4.595 2.300 5.355 ;
        RECT 1.700 2.485 1.870 4.925 ;
        RECT 2.560 4.765 2.730 4.925 ;
        RECT 4.620 4.765 4.790 4.925 ;
        RECT 2.560 4.595 4.790 4.765 ;
        RECT 5.050 4.335 5.220 4.925 ;
        RECT 0.925 2.315 1.870 2.485 ;
        RECT 3.365 4.165 5.245 4.335 ;
        RECT 0.925 1.740 1.095 2.315 ;
        RECT 3.365 1.645 3.535 4.165 ;
        RECT 4.110 2.060 4.280 3.865 ;
        RECT 5.050 3.155 5.220 4.165 ;
        RECT 1.140 0.495 1.310 1.505 ;
        RECT 1.700 1.475 3.535 1.645 ;
        RECT 1.700 0.365 1.870 1.475 ;
        RECT 4.110 1.185 4.280 1.860 ;
        RECT 5.685 1.185 5.855 1.265 ;
        RECT 2.130 0.545 2.300 1.035 ;
        RECT 2.825 1.015 5.855 1.185 ;
        RECT 2.690 0.545 2.860 0.675 ;
        RECT 2.130 0.375 2.860 0.545 ;
        RECT 2.130 0.365 2.300 0.375 ;
        RECT 2.690 0.345 2.860 0.375 ;
        RECT 5.040 0.345 5.210 1.015 ;
        RECT 5.685 0.935 5.855 1.015 ;
      LAYER met1 ;
        RECT 4.080 1.115 4.310 2.340 ;
        RECT 1.080 0.885 4.310 1.115 ;
  END
END sky130_ulvls__lsbuf_rwcm_1

MACRO sky130_ulvls__lsbuf_rwcm_iso_1
  CLASS CORE ;
  FOREIGN sky130_ulvls__lsbuf_rwcm_iso_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 5.440 ;
  SYMMETRY X Y ;
  SITE sky130_ulvls_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.339000 ;
    PORT
      LAYER met1 ;
        RECT 1.985 1.620 2.275 2.300 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER met1 ;
        RECT 6.815 3.450 7.115 4.300 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.359100 ;
    PORT
      LAYER met1 ;
        RECT 5.805 1.790 6.095 2.240 ;
        RECT 5.835 0.625 6.065 1.790 ;
        RECT 5.805 0.395 6.095 0.625 ;
    END
  END X
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.055 3.350 2.375 3.610 ;
      LAYER met2 ;
        RECT 0.000 3.400 7.360 3.740 ;
        RECT 2.055 3.350 2.375 3.400 ;
    END
  END VDDL
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
        RECT 0.000 5.200 7.360 5.680 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 3.870 1.305 7.550 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 4.210 7.360 5.440 ;
        RECT 0.000 4.135 1.460 4.210 ;
        RECT 0.190 2.270 1.460 4.135 ;
        RECT 2.600 4.135 7.360 4.210 ;
        RECT 2.600 2.270 3.870 4.135 ;
        RECT 0.190 1.305 3.870 2.270 ;
        RECT 0.000 0.000 7.360 1.305 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 2.045 1.835 2.215 2.165 ;
        RECT 6.815 3.785 6.985 4.415 ;
        RECT 6.815 3.615 7.015 3.785 ;
        RECT 5.865 1.570 6.035 2.240 ;
        RECT 5.865 0.345 6.035 0.675 ;
        RECT 2.130 3.400 2.300 3.990 ;
        RECT 2.130 3.245 2.370 3.400 ;
        RECT 2.200 2.490 2.370 3.245 ;
        RECT 4.540 2.635 4.710 3.865 ;
        RECT 5.390 1.530 5.560 2.805 ;
        RECT 6.045 2.635 6.215 3.485 ;
        RECT 0.710 0.085 0.880 1.505 ;
        RECT 3.520 0.085 3.690 0.675 ;
        RECT 5.435 0.085 5.605 0.675 ;
        RECT 0.000 -0.085 7.360 0.085 ;
        RECT 0.000 5.355 7.360 5.525 ;
        RECT 2.130 4.595 2.300 5.355 ;
        RECT 3.150 4.520 3.320 5.355 ;
        RECT 6.045 4.595 6.215 5.355 ;
        RECT 1.700 2.485 1.870 4.925 ;
        RECT 5.050 4.335 5.220 4.850 ;
        RECT 3.365 4.285 5.220 4.335 ;
        RECT 0.925 2.315 1.870 2.485 ;
        RECT 0.925 1.740 1.095 2.315 ;
        RECT 2.905 1.835 3.075 4.225 ;
        RECT 3.365 4.165 5.300 4.285 ;
        RECT 3.365 1.645 3.535 4.165 ;
        RECT 4.970 4.115 5.300 4.165 ;
        RECT 4.110 2.060 4.280 3.865 ;
        RECT 5.050 3.155 5.220 4.115 ;
        RECT 5.615 3.155 5.785 5.185 ;
        RECT 6.475 4.595 6.645 4.925 ;
        RECT 1.140 0.495 1.310 1.505 ;
        RECT 1.700 1.475 3.535 1.645 ;
        RECT 1.700 0.365 1.870 1.475 ;
        RECT 4.110 1.185 4.280 1.860 ;
        RECT 5.650 1.185 5.820 1.265 ;
        RECT 2.130 0.545 2.300 1.035 ;
        RECT 3.255 1.015 5.820 1.185 ;
        RECT 2.690 0.545 2.860 0.675 ;
        RECT 2.130 0.375 2.860 0.545 ;
        RECT 2.130 0.365 2.300 0.375 ;
        RECT 2.690 0.345 2.860 0.375 ;
        RECT 5.005 0.345 5.175 1.015 ;
        RECT 5.650 0.935 5.820 1.015 ;
      LAYER met1 ;
        RECT 2.875 4.585 5.845 4.815 ;
        RECT 2.875 3.555 3.105 4.585 ;
        RECT 6.445 4.330 6.675 4.905 ;
        RECT 4.080 4.100 6.675 4.330 ;
        RECT 4.080 3.385 4.310 4.100 ;
        RECT 4.050 2.110 4.340 2.340 ;
        RECT 4.080 1.115 4.310 2.110 ;
        RECT 1.080 0.885 4.310 1.115 ;
  END
END sky130_ulvls__lsbuf_rwcm_iso_1

END LIBRARY
