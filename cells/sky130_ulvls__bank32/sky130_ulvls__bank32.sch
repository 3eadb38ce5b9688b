v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ulvls__bank32: 4 x sky130_ulvls__bank8; tile t carries bits 8t+7 .. 8t.} -300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -250 -200 0 0 {name=p1 lab=A[31:0]}
C {opin.sym} -250 -160 0 0 {name=p2 lab=X[31:0]}
C {iopin.sym} -250 -120 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -250 -80 0 0 {name=p4 lab=VPWR}
C {iopin.sym} -250 -40 0 0 {name=p5 lab=VGND}
C {sky130_ulvls__bank8/sky130_ulvls__bank8.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -100 -40 0 0 {name=l1 sig_type=std_logic lab=A[7:0]}
C {lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=X[7:0]}
C {lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 -100 0 0 {name=l4 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=VGND}
C {sky130_ulvls__bank8/sky130_ulvls__bank8.sym} 0 300 0 0 {name=x1}
C {lab_pin.sym} -100 260 0 0 {name=l6 sig_type=std_logic lab=A[15:8]}
C {lab_pin.sym} 100 300 0 1 {name=l7 sig_type=std_logic lab=X[15:8]}
C {lab_pin.sym} -100 340 0 0 {name=l8 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=VGND}
C {sky130_ulvls__bank8/sky130_ulvls__bank8.sym} 0 600 0 0 {name=x2}
C {lab_pin.sym} -100 560 0 0 {name=l11 sig_type=std_logic lab=A[23:16]}
C {lab_pin.sym} 100 600 0 1 {name=l12 sig_type=std_logic lab=X[23:16]}
C {lab_pin.sym} -100 640 0 0 {name=l13 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 500 0 0 {name=l14 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 700 0 0 {name=l15 sig_type=std_logic lab=VGND}
C {sky130_ulvls__bank8/sky130_ulvls__bank8.sym} 0 900 0 0 {name=x3}
C {lab_pin.sym} -100 860 0 0 {name=l16 sig_type=std_logic lab=A[31:24]}
C {lab_pin.sym} 100 900 0 1 {name=l17 sig_type=std_logic lab=X[31:24]}
C {lab_pin.sym} -100 940 0 0 {name=l18 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 800 0 0 {name=l19 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 1000 0 0 {name=l20 sig_type=std_logic lab=VGND}
