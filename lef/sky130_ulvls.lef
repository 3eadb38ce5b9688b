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
      LAYER met1 ;
        RECT 0.000 5.200 0.460 5.680 ;
    END
  END VGND
  OBS
      LAYER nwell ;
        RECT 0.000 4.135 0.460 5.440 ;
        RECT -0.190 1.305 0.650 4.135 ;
        RECT 0.000 0.000 0.460 1.305 ;
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 5.525 ;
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
        RECT 0.355 1.845 1.035 2.075 ;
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
      LAYER met1 ;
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
      LAYER pwell ;
        RECT 0.000 4.135 1.380 5.440 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 5.525 ;
      LAYER met1 ;
        RECT 0.355 0.800 0.525 1.565 ;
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
      LAYER met1 ;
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
      LAYER pwell ;
        RECT 0.000 4.135 0.460 5.440 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 5.525 ;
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
      LAYER met1 ;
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
      LAYER pwell ;
        RECT 0.000 4.135 0.920 5.440 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 5.525 ;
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
      LAYER met1 ;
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
      LAYER pwell ;
        RECT 0.000 4.135 1.840 5.440 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 5.525 ;
  END
END sky130_ulvls__fill_4

MACRO sky130_ulvls__lsbuf_wcm_1
  CLASS CORE ;
  FOREIGN sky130_ulvls__lsbuf_wcm_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.440 ;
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
      LAYER met2 ;
        RECT 0.000 3.400 6.440 3.740 ;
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
      LAYER met1 ;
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
        RECT 0.000 0.000 6.440 1.305 ;
      LAYER pwell ;
        RECT 0.000 4.135 1.460 5.440 ;
    END
  END VNB
  OBS
      LAYER nwell ;
        RECT 0.190 5.405 6.440 5.440 ;
        RECT 0.190 1.305 2.600 5.405 ;
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 5.525 ;
      LAYER met1 ;
        RECT 1.080 3.240 5.590 3.610 ;
        RECT 1.080 1.340 1.705 2.200 ;
        RECT 2.555 1.340 5.555 2.200 ;
        RECT 1.080 0.885 5.555 1.340 ;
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
      LAYER met2 ;
        RECT 0.000 3.400 6.440 3.740 ;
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
      LAYER met1 ;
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
        RECT 0.000 0.000 6.440 1.305 ;
      LAYER pwell ;
        RECT 0.000 4.135 1.460 5.440 ;
    END
  END VNB
  OBS
      LAYER nwell ;
        RECT 0.190 5.405 6.440 5.440 ;
        RECT 0.190 1.305 2.600 5.405 ;
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 5.525 ;
      LAYER met1 ;
        RECT 1.080 3.240 4.310 3.610 ;
        RECT 1.080 1.340 1.705 2.200 ;
        RECT 2.555 1.340 4.310 2.200 ;
        RECT 1.080 0.885 4.310 1.340 ;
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
        RECT 5.835 0.400 6.065 2.240 ;
    END
  END X
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.400 7.360 3.740 ;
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
      LAYER met1 ;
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
        RECT 0.000 0.000 7.360 1.305 ;
      LAYER pwell ;
        RECT 0.000 4.135 1.460 5.440 ;
    END
  END VNB
  OBS
      LAYER nwell ;
        RECT 0.190 5.405 7.360 5.440 ;
        RECT 0.190 1.305 2.600 5.405 ;
      LAYER li1 ;
        RECT 0.000 -0.085 7.360 5.525 ;
      LAYER met1 ;
        RECT 1.080 4.580 6.675 4.905 ;
        RECT 1.080 3.240 6.535 4.580 ;
        RECT 1.080 1.340 1.705 2.200 ;
        RECT 2.555 1.340 5.555 2.200 ;
        RECT 1.080 0.520 5.555 1.340 ;
        RECT 6.345 0.520 6.675 2.200 ;
  END
END sky130_ulvls__lsbuf_rwcm_iso_1

END LIBRARY
