v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ulvls__fill_2: filler, no devices. The wells (VPB, VNB) are
ports so the extracted well nets match; they are tied by
the neighbouring tap cells, not here.} -180 -330 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -160 0 0 {name=p1 lab=VDDL}
C {devices/iopin.sym} -100 -140 0 0 {name=p2 lab=VPWR}
C {devices/iopin.sym} -100 -120 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} -100 -100 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} -100 -80 0 0 {name=p5 lab=VNB}
