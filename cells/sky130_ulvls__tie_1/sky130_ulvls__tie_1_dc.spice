* sky130_ulvls__tie_1 DC bench: HI and LO each drive 4 sky130_fd_sc_hd__inv_1
* inputs (their gate leakage is the only DC load). Run by scripts/checks/dc.py;
* its limits: check dc in spec/sky130_ulvls.yaml (tolerance dc_rail).
.lib @MODELS@ @CORNER@
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @NETLIST@
.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15
.temp @TEMP@
VPWR vpwr 0 @VDDH@
VDDL vddl 0 @VDDL@
X1 hi lo vddl vpwr 0 vpwr 0 sky130_ulvls__tie_1
XH1 hi 0 0 vpwr vpwr yh1 sky130_fd_sc_hd__inv_1
XH2 hi 0 0 vpwr vpwr yh2 sky130_fd_sc_hd__inv_1
XH3 hi 0 0 vpwr vpwr yh3 sky130_fd_sc_hd__inv_1
XH4 hi 0 0 vpwr vpwr yh4 sky130_fd_sc_hd__inv_1
XL1 lo 0 0 vpwr vpwr yl1 sky130_fd_sc_hd__inv_1
XL2 lo 0 0 vpwr vpwr yl2 sky130_fd_sc_hd__inv_1
XL3 lo 0 0 vpwr vpwr yl3 sky130_fd_sc_hd__inv_1
XL4 lo 0 0 vpwr vpwr yl4 sky130_fd_sc_hd__inv_1
.control
op
let dhi = v(vpwr) - v(hi)
let dlo = v(lo)
print dhi dlo
.endc
.end
