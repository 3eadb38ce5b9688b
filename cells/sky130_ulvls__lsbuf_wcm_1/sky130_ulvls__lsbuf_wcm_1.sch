v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ulvls__lsbuf_wcm_1 : Wilson current-mirror up-shifter (paper Fig. 2, Sec. III), VDDL ~0.3 V -> VDDH (VPWR) 1.8 V
Net names: NA, NB, NC, ND = the paper's internal nodes A, B, C, D (the cell input pin is A). INB = input inverter output.} -350 -320 0 0 0.3 0.3 {}
T {Topology: MIN_P/MIN_N input inverter on VDDL (MIN_P body = VDDL, own nwell island). M1 (gate A) pulls NC down; M5 feedback PMOS NB->NC, gate NA;
M3 diode PMOS VPWR->NB; M4 mirror PMOS VPWR->NA (gate NB); M2 (gate INB) pulls NA down. Output buffer on VDDH: NA -> MO1 -> ND -> MO2 -> X.} -350 -256 0 0 0.3 0.3 {}
T {Devices: 1.8 V only. M1, M2, MIN_N = nfet_01v8_lvt (drive at Vgs 0.3 V); M2 at L=0.25 (less off-current against M4 with A=1).
Node A holds VDDH only while the mirror M4 sources more than M2 leaks, with M5 off. So the threshold choices are set by leakage RATIOS:
M5 = pfet_01v8_lvt (L=0.35, its minimum): its off-current sets how far NB sits below VDDH once the feedback has cut (more M4 drive);
M3/M4 = pfet_01v8 L=0.17 (not hvt: hvt M4 cannot out-leak M2, node A then sat 290 mV low; L=0.17 keeps their A=0 leakage low).
pfet_01v8_hvt where leakage matters: MO1_P/MO2_P (output stage off-state leakage). MO1_P L=1 limits the crowbar current.
Settling is leakage-limited (pA into fF): node A is within 18 mV of VDDH ~50 us (tt) / ~200 us (ss) after the edge; sweep in DESIGN.md.
INWE: no benefit in the sky130 models (W=1.26 single finger 11.3 nA vs 3 x 0.42 fingers 4.5 nA at Vgs 0.3 V, tt).
} -350 -192 0 0 0.3 0.3 {}
C {ipin.sym} -250 40 0 0 {name=p1 lab=A}
C {opin.sym} -250 80 0 0 {name=p2 lab=X}
C {iopin.sym} -250 120 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -250 160 0 0 {name=p4 lab=VPWR}
C {iopin.sym} -250 200 0 0 {name=p5 lab=VGND}
C {iopin.sym} -250 240 0 0 {name=p6 lab=VPB}
C {iopin.sym} -250 280 0 0 {name=p7 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MIN_P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l_MIN_P_D sig_type=std_logic lab=INB}
C {lab_pin.sym} -20 60 0 0 {name=l_MIN_P_G sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l_MIN_P_S sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 60 0 1 {name=l_MIN_P_B sig_type=std_logic lab=VDDL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 60 0 0 {name=MIN_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 30 0 1 {name=l_MIN_N_D sig_type=std_logic lab=INB}
C {lab_pin.sym} 140 60 0 0 {name=l_MIN_N_G sig_type=std_logic lab=A}
C {lab_pin.sym} 180 90 0 1 {name=l_MIN_N_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 180 60 0 1 {name=l_MIN_N_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 60 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 30 0 1 {name=l_M1_D sig_type=std_logic lab=NC}
C {lab_pin.sym} 300 60 0 0 {name=l_M1_G sig_type=std_logic lab=A}
C {lab_pin.sym} 340 90 0 1 {name=l_M1_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 340 60 0 1 {name=l_M1_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 60 0 0 {name=M5 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 90 0 1 {name=l_M5_D sig_type=std_logic lab=NC}
C {lab_pin.sym} 460 60 0 0 {name=l_M5_G sig_type=std_logic lab=NA}
C {lab_pin.sym} 500 30 0 1 {name=l_M5_S sig_type=std_logic lab=NB}
C {lab_pin.sym} 500 60 0 1 {name=l_M5_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 640 60 0 0 {name=M3 L=0.17 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 90 0 1 {name=l_M3_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 60 0 0 {name=l_M3_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 660 30 0 1 {name=l_M3_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 660 60 0 1 {name=l_M3_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 800 60 0 0 {name=M4 L=0.17 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l_M4_D sig_type=std_logic lab=NA}
C {lab_pin.sym} 780 60 0 0 {name=l_M4_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l_M4_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 820 60 0 1 {name=l_M4_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l_M2_D sig_type=std_logic lab=NA}
C {lab_pin.sym} -20 220 0 0 {name=l_M2_G sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 250 0 1 {name=l_M2_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 220 0 1 {name=l_M2_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 220 0 0 {name=MO1_P L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 180 250 0 1 {name=l_MO1_P_D sig_type=std_logic lab=ND}
C {lab_pin.sym} 140 220 0 0 {name=l_MO1_P_G sig_type=std_logic lab=NA}
C {lab_pin.sym} 180 190 0 1 {name=l_MO1_P_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 180 220 0 1 {name=l_MO1_P_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MO1_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l_MO1_N_D sig_type=std_logic lab=ND}
C {lab_pin.sym} 300 220 0 0 {name=l_MO1_N_G sig_type=std_logic lab=NA}
C {lab_pin.sym} 340 250 0 1 {name=l_MO1_N_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 340 220 0 1 {name=l_MO1_N_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 220 0 0 {name=MO2_P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 500 250 0 1 {name=l_MO2_P_D sig_type=std_logic lab=X}
C {lab_pin.sym} 460 220 0 0 {name=l_MO2_P_G sig_type=std_logic lab=ND}
C {lab_pin.sym} 500 190 0 1 {name=l_MO2_P_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 500 220 0 1 {name=l_MO2_P_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=MO2_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l_MO2_N_D sig_type=std_logic lab=X}
C {lab_pin.sym} 620 220 0 0 {name=l_MO2_N_G sig_type=std_logic lab=ND}
C {lab_pin.sym} 660 250 0 1 {name=l_MO2_N_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 660 220 0 1 {name=l_MO2_N_B sig_type=std_logic lab=VNB}
