v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ulvls__bank8_iso: 8 x sky130_ulvls__lsbuf_rwcm_iso_1 with a common SLEEP (1 clamps X to 0). Wells tied: VPB = VPWR, VNB = VGND.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -250 -200 0 0 {name=p1 lab=A[7:0]}
C {ipin.sym} -250 -160 0 0 {name=p2 lab=SLEEP}
C {opin.sym} -250 -120 0 0 {name=p3 lab=X[7:0]}
C {iopin.sym} -250 -80 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -250 -40 0 0 {name=p5 lab=VPWR}
C {iopin.sym} -250 0 0 0 {name=p6 lab=VGND}
C {sky130_ulvls__lsbuf_rwcm_iso_1/sky130_ulvls__lsbuf_rwcm_iso_1.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -100 -40 0 0 {name=l1 sig_type=std_logic lab=A[0]}
C {lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=X[0]}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 -100 0 0 {name=l4 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 40 -100 0 1 {name=l6 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 40 100 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -100 0 0 0 {name=l8 sig_type=std_logic lab=SLEEP}
C {sky130_ulvls__lsbuf_rwcm_iso_1/sky130_ulvls__lsbuf_rwcm_iso_1.sym} 0 300 0 0 {name=x1}
C {lab_pin.sym} -100 260 0 0 {name=l9 sig_type=std_logic lab=A[1]}
C {lab_pin.sym} 100 300 0 1 {name=l10 sig_type=std_logic lab=X[1]}
C {lab_pin.sym} -100 340 0 0 {name=l11 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 400 0 0 {name=l13 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 40 200 0 1 {name=l14 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 40 400 0 1 {name=l15 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -100 300 0 0 {name=l16 sig_type=std_logic lab=SLEEP}
C {sky130_ulvls__lsbuf_rwcm_iso_1/sky130_ulvls__lsbuf_rwcm_iso_1.sym} 0 600 0 0 {name=x2}
C {lab_pin.sym} -100 560 0 0 {name=l17 sig_type=std_logic lab=A[2]}
C {lab_pin.sym} 100 600 0 1 {name=l18 sig_type=std_logic lab=X[2]}
C {lab_pin.sym} -100 640 0 0 {name=l19 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 500 0 0 {name=l20 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 700 0 0 {name=l21 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 40 500 0 1 {name=l22 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 40 700 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -100 600 0 0 {name=l24 sig_type=std_logic lab=SLEEP}
C {sky130_ulvls__lsbuf_rwcm_iso_1/sky130_ulvls__lsbuf_rwcm_iso_1.sym} 0 900 0 0 {name=x3}
C {lab_pin.sym} -100 860 0 0 {name=l25 sig_type=std_logic lab=A[3]}
C {lab_pin.sym} 100 900 0 1 {name=l26 sig_type=std_logic lab=X[3]}
C {lab_pin.sym} -100 940 0 0 {name=l27 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 800 0 0 {name=l28 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 1000 0 0 {name=l29 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 40 800 0 1 {name=l30 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 40 1000 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -100 900 0 0 {name=l32 sig_type=std_logic lab=SLEEP}
C {sky130_ulvls__lsbuf_rwcm_iso_1/sky130_ulvls__lsbuf_rwcm_iso_1.sym} 0 1200 0 0 {name=x4}
C {lab_pin.sym} -100 1160 0 0 {name=l33 sig_type=std_logic lab=A[4]}
C {lab_pin.sym} 100 1200 0 1 {name=l34 sig_type=std_logic lab=X[4]}
C {lab_pin.sym} -100 1240 0 0 {name=l35 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 1100 0 0 {name=l36 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 1300 0 0 {name=l37 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 40 1100 0 1 {name=l38 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 40 1300 0 1 {name=l39 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -100 1200 0 0 {name=l40 sig_type=std_logic lab=SLEEP}
C {sky130_ulvls__lsbuf_rwcm_iso_1/sky130_ulvls__lsbuf_rwcm_iso_1.sym} 0 1500 0 0 {name=x5}
C {lab_pin.sym} -100 1460 0 0 {name=l41 sig_type=std_logic lab=A[5]}
C {lab_pin.sym} 100 1500 0 1 {name=l42 sig_type=std_logic lab=X[5]}
C {lab_pin.sym} -100 1540 0 0 {name=l43 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 1400 0 0 {name=l44 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 1600 0 0 {name=l45 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 40 1400 0 1 {name=l46 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 40 1600 0 1 {name=l47 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -100 1500 0 0 {name=l48 sig_type=std_logic lab=SLEEP}
C {sky130_ulvls__lsbuf_rwcm_iso_1/sky130_ulvls__lsbuf_rwcm_iso_1.sym} 0 1800 0 0 {name=x6}
C {lab_pin.sym} -100 1760 0 0 {name=l49 sig_type=std_logic lab=A[6]}
C {lab_pin.sym} 100 1800 0 1 {name=l50 sig_type=std_logic lab=X[6]}
C {lab_pin.sym} -100 1840 0 0 {name=l51 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 1700 0 0 {name=l52 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 1900 0 0 {name=l53 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 40 1700 0 1 {name=l54 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 40 1900 0 1 {name=l55 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -100 1800 0 0 {name=l56 sig_type=std_logic lab=SLEEP}
C {sky130_ulvls__lsbuf_rwcm_iso_1/sky130_ulvls__lsbuf_rwcm_iso_1.sym} 0 2100 0 0 {name=x7}
C {lab_pin.sym} -100 2060 0 0 {name=l57 sig_type=std_logic lab=A[7]}
C {lab_pin.sym} 100 2100 0 1 {name=l58 sig_type=std_logic lab=X[7]}
C {lab_pin.sym} -100 2140 0 0 {name=l59 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 2000 0 0 {name=l60 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 2200 0 0 {name=l61 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 40 2000 0 1 {name=l62 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 40 2200 0 1 {name=l63 sig_type=std_logic lab=VGND}
C {lab_pin.sym} -100 2100 0 0 {name=l64 sig_type=std_logic lab=SLEEP}
