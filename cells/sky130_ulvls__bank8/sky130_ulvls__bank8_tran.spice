* Transient bench of the extracted (R+C) bank8 tile (template; filled in by scripts/checks/bank_tran.py).
* corner @CORNER@, @TEMP@ C, VDDH=@VH@ V, VDDL=@VL@ V. Input slew 1 us (10-90 %, ramp 1.25 us).
* Four 12 us phases; bit b carries its own 4-bit code over the phases (every bit a different,
* non-constant code), so a swapped, shorted or stuck bit cannot pass.
* Load on every X: 4 x sky130_fd_sc_hd__inv_1, powered from their own VDDH source VLD.
.lib @MODELS@ @CORNER@
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @NETLIST@
.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15
.temp @TEMP@
.param vh=@VH@ vl=@VL@ tr=1.25u
VH vh 0 {vh}
VL vl 0 {vl}
VLD vld 0 {vh}
@INPUTS@
XDUT @PORTS@ @CELL@
@LOADS@
.control
tran 20n 48u 0 20n
@MEAS@
.endc
.end
