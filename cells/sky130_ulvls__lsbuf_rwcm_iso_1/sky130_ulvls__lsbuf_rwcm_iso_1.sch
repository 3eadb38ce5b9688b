v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ulvls__lsbuf_rwcm_iso_1 : revised Wilson current-mirror up-shifter (paper Fig. 8, Sec. IV) with isolation enable SLEEP, VDDL ~0.3 V -> VDDH (VPWR) 1.8 V
Net names: NA, NB, NC, ND = the paper's internal nodes A, B, C, D (the cell input pin is A). INB = input inverter output. NE1 = diode-chain tap.} -350 -386 0 0 0.3 0.3 {}
T {Topology: MIN_P/MIN_N input inverter on VDDL (MIN_P body = VDDL, own nwell island). M3 diode PMOS VPWR->NB, M4 mirror PMOS VPWR->NA (gate NB).
Source path NB -M1(gate A)- NC -MS2(gate SLEEPB)- NC2 -M7(gate ND)- VGND: NMOS feedback below M1, cut by ND once NA is high. M2 (gate INB) pulls NA down.
Input-controlled diode chain NB -M9(diode)- NE1 -MS3(gate SLEEPB)- NE2 -M8(gate A)- VGND keeps NB below VDDH while A=1, so M4 holds NA at VDDH (no drop).
Output buffer on VDDH: NA -> MO1 -> ND -> MO2 -> X.} -350 -322 0 0 0.3 0.3 {}
T {Devices: 1.8 V only. M5/M6 of the paper (stacked 3.3 V native devices for I/O-voltage tolerance) are dropped: not needed for VDDH <= 1.8 V.
Input pull-downs M1, M2, M8 and MIN_N = nfet_01v8_lvt (drive at Vgs 0.3 V). M9 and M7 = nfet_01v8. MIN_P = pfet_01v8 (stronger than lvt nfet at 0.3 V).
pfet_01v8_hvt where leakage matters: M3/M4 (with pfet_01v8, M4 leaked 0.5 nA into NA with A=0 at tt), MO1_P, MO2_P (output stages, off-state leakage).
MO1 = long-L hvt PMOS (L=1) + short NMOS: limits the crowbar current while NA moves slowly (it dominates the transition energy).
INWE checked in the sky130 models: a W=1.26 single finger gives 11.3 nA at Vgs=0.3 V (tt) vs 3 x 0.42 fingers 4.5 nA -> no INWE benefit; single wider fingers used.
All hvt pfets are L=0.15 or L=1.0 (hvt W=0.42 L=0.5 aborts in the ss model set); every sizing checked at tt and ss.
} -350 -214 0 0 0.3 0.3 {}
T {Isolation (SLEEP, VDDH domain, active high): SLEEP=1 -> MS1 clamps NA to VGND, so ND = VPWR and the output is clamped to X = 0 (VGND)
whatever A and VDDL do (VDDL at 0 V, floating or anywhere in 0..0.3 V). SLEEPB = NOT SLEEP (MSI_P/MSI_N on VDDH) opens both pull-down paths of NB:
MS2 between M1 and M7 (NC-NC2), MS3 inside the diode chain (NE1-NE2). With no path from NB to VGND, M3 holds NB near VPWR, M4 is off, and the
shifting stage has no DC path from VPWR (no crowbar through M3/M4 into M1/M7, M9/M8 or the clamp MS1). SLEEP=0: MS1 off, MS2/MS3 on -> behaves as
sky130_ulvls__lsbuf_rwcm_1 (both cuts sit at low-voltage nodes; R+C tpLH 1.51 us tt / 12.6 us ss vs 1.31 / 10.7 us for rwcm_1, mostly the longer NA wire to MS1).
Why not a VPWR header on M3/M4: NB and the header node discharge during sleep, and on release with A=0 M3 recharges NB while M4 mirrors that current
into NA once MS1 lets go -> full-swing glitch on X (simulated 100 % VDDH, 0.7 us at tt). Cutting the pull-downs keeps NB at its A=0 level in sleep.
MS1, MS2, MS3, MSI_N = nfet_01v8 W=0.42 L=0.15, MSI_P = pfet_01v8_hvt W=0.42 L=0.15 (minimum; gates at full VDDH swing; 01v8/hvt for low off-state leakage).} -350 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 380 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 350 0 1 {name=l_MS1_D sig_type=std_logic lab=NA}
C {lab_pin.sym} 140 380 0 0 {name=l_MS1_G sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 180 410 0 1 {name=l_MS1_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 180 380 0 1 {name=l_MS1_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 320 380 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 350 0 1 {name=l_MS2_D sig_type=std_logic lab=NC}
C {lab_pin.sym} 300 380 0 0 {name=l_MS2_G sig_type=std_logic lab=SLEEPB}
C {lab_pin.sym} 340 410 0 1 {name=l_MS2_S sig_type=std_logic lab=NC2}
C {lab_pin.sym} 340 380 0 1 {name=l_MS2_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l_MS3_D sig_type=std_logic lab=NE1}
C {lab_pin.sym} 780 380 0 0 {name=l_MS3_G sig_type=std_logic lab=SLEEPB}
C {lab_pin.sym} 820 410 0 1 {name=l_MS3_S sig_type=std_logic lab=NE2}
C {lab_pin.sym} 820 380 0 1 {name=l_MS3_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 380 0 0 {name=MSI_P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 500 410 0 1 {name=l_MSI_P_D sig_type=std_logic lab=SLEEPB}
C {lab_pin.sym} 460 380 0 0 {name=l_MSI_P_G sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 500 350 0 1 {name=l_MSI_P_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 500 380 0 1 {name=l_MSI_P_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 640 380 0 0 {name=MSI_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 350 0 1 {name=l_MSI_N_D sig_type=std_logic lab=SLEEPB}
C {lab_pin.sym} 620 380 0 0 {name=l_MSI_N_G sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 660 410 0 1 {name=l_MSI_N_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 660 380 0 1 {name=l_MSI_N_B sig_type=std_logic lab=VNB}
C {ipin.sym} -250 40 0 0 {name=p1 lab=A}
C {ipin.sym} -250 60 0 0 {name=p8 lab=SLEEP}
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
C {lab_pin.sym} 340 30 0 1 {name=l_M1_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 300 60 0 0 {name=l_M1_G sig_type=std_logic lab=A}
C {lab_pin.sym} 340 90 0 1 {name=l_M1_S sig_type=std_logic lab=NC}
C {lab_pin.sym} 340 60 0 1 {name=l_M1_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l_M7_D sig_type=std_logic lab=NC2}
C {lab_pin.sym} 460 60 0 0 {name=l_M7_G sig_type=std_logic lab=ND}
C {lab_pin.sym} 500 90 0 1 {name=l_M7_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 500 60 0 1 {name=l_M7_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 60 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 660 90 0 1 {name=l_M3_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 60 0 0 {name=l_M3_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 660 30 0 1 {name=l_M3_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 660 60 0 1 {name=l_M3_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 60 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l_M4_D sig_type=std_logic lab=NA}
C {lab_pin.sym} 780 60 0 0 {name=l_M4_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l_M4_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 820 60 0 1 {name=l_M4_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l_M2_D sig_type=std_logic lab=NA}
C {lab_pin.sym} -20 220 0 0 {name=l_M2_G sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 250 0 1 {name=l_M2_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 220 0 1 {name=l_M2_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 220 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 190 0 1 {name=l_M8_D sig_type=std_logic lab=NE2}
C {lab_pin.sym} 140 220 0 0 {name=l_M8_G sig_type=std_logic lab=A}
C {lab_pin.sym} 180 250 0 1 {name=l_M8_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 180 220 0 1 {name=l_M8_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l_M9_D sig_type=std_logic lab=NB}
C {lab_pin.sym} 300 220 0 0 {name=l_M9_G sig_type=std_logic lab=NB}
C {lab_pin.sym} 340 250 0 1 {name=l_M9_S sig_type=std_logic lab=NE1}
C {lab_pin.sym} 340 220 0 1 {name=l_M9_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 220 0 0 {name=MO1_P L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 500 250 0 1 {name=l_MO1_P_D sig_type=std_logic lab=ND}
C {lab_pin.sym} 460 220 0 0 {name=l_MO1_P_G sig_type=std_logic lab=NA}
C {lab_pin.sym} 500 190 0 1 {name=l_MO1_P_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 500 220 0 1 {name=l_MO1_P_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=MO1_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l_MO1_N_D sig_type=std_logic lab=ND}
C {lab_pin.sym} 620 220 0 0 {name=l_MO1_N_G sig_type=std_logic lab=NA}
C {lab_pin.sym} 660 250 0 1 {name=l_MO1_N_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 660 220 0 1 {name=l_MO1_N_B sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 220 0 0 {name=MO2_P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l_MO2_P_D sig_type=std_logic lab=X}
C {lab_pin.sym} 780 220 0 0 {name=l_MO2_P_G sig_type=std_logic lab=ND}
C {lab_pin.sym} 820 190 0 1 {name=l_MO2_P_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 820 220 0 1 {name=l_MO2_P_B sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MO2_N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l_MO2_N_D sig_type=std_logic lab=X}
C {lab_pin.sym} -20 380 0 0 {name=l_MO2_N_G sig_type=std_logic lab=ND}
C {lab_pin.sym} 20 410 0 1 {name=l_MO2_N_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 380 0 1 {name=l_MO2_N_B sig_type=std_logic lab=VNB}
