v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ulvls__tie_1: tie-high / tie-low for the VDDH domain.
Cross-coupled pair: MP holds HI at VPWR (its gate is LO),
MN holds LO at VGND (its gate is HI); no resistor, no rail short.
MP is pfet_01v8_hvt: it is always on, the hvt keeps the leakage of
the off MN side low. VDDL is the cell's strap, unused here.} -180 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -120 0 0 {name=MP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l2 lab=HI}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l3 lab=LO}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l4 lab=VPB}
C {devices/lab_pin.sym} 120 30 0 1 {name=l5 lab=LO}
C {devices/lab_pin.sym} 80 60 0 0 {name=l6 lab=HI}
C {devices/lab_pin.sym} 120 90 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 120 60 0 1 {name=l8 lab=VNB}
C {devices/opin.sym} -100 -200 0 0 {name=p1 lab=HI}
C {devices/opin.sym} -100 -180 0 0 {name=p2 lab=LO}
C {devices/iopin.sym} -100 -160 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} -100 -140 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} -100 -120 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} -100 -100 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -100 -80 0 0 {name=p7 lab=VNB}
