v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sky130_ulvls__tap_1: double-height well tap, no devices.
The VDDH nwell is tied to VPWR and both pwells to VGND in the
layout, so the wells are not separate ports (as the kit's tap cells).
VDDL is the strap only.} -180 -330 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -160 0 0 {name=p1 lab=VDDL}
C {devices/iopin.sym} -100 -140 0 0 {name=p2 lab=VPWR}
C {devices/iopin.sym} -100 -120 0 0 {name=p3 lab=VGND}
