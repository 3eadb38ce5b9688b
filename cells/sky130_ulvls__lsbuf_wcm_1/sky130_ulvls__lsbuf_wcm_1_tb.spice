* Transient bench for a sky130_ulvls up-shifter (template; filled in by scripts/checks/shifter_tran.py, scripts/sim/sch_bench.py).
* CELL @CELL@  corner @CORNER@  25 C  VDDH=@VH@ V  VDDL=@VL@ V  variant @VARIANT@
* Input A: linear ramp 0 <-> VDDL with 10-90 % slew @SLEW@ s (ramp = slew/0.8); A rises at T1, falls at T1+TH.
* Load on X: 4 x sky130_fd_sc_hd__inv_1 inputs, powered from their own VDDH source VLD (not counted).
* Energies: integral of V*I of the VPWR (VH) and VDDL (VL) sources over each phase minus the settled
* static current of that phase times its length; Etr = (rise+fall)/2 per transition, both supplies.
.lib @MODELS@ @CORNER@
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @NETLIST@
.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15
.temp 25
.param vh=@VH@ vl=@VL@ tr={@SLEW@/0.8} t1=@T1@ th=@TH@ tl=@TL@
VH vh 0 {vh}
VL vl 0 {vl}
VLD vld 0 {vh}
VIN a 0 PWL(0 0 {t1} 0 {t1+tr} {vl} {t1+th} {vl} {t1+th+tr} 0)
XDUT a x vl vh 0 vh 0 @CELL@
XL1 x 0 0 vld vld y1 sky130_fd_sc_hd__inv_1
XL2 x 0 0 vld vld y2 sky130_fd_sc_hd__inv_1
XL3 x 0 0 vld vld y3 sky130_fd_sc_hd__inv_1
XL4 x 0 0 vld vld y4 sky130_fd_sc_hd__inv_1
.control
* one echo per value: a measurement that fails (e.g. X never rises) drops only its own line
let tstop=@T1@+@TH@+@TL@
* max step @TMAX@ over the whole run: 1 ns for the delay/energy runs; coarser (5-10 ns) only where logic levels and us-scale delays are all that is read (mutants, VDDL sweep)
tran @TMAX@ $&tstop 0 @TMAX@
let pvh=-v(vh)*i(VH)
let pvl=-v(vl)*i(VL)
let t2=@T1@+@TH@
let tend=tstop
* settled values: last 5 us of each phase (each phase is >= 5x the slowest delay)
meas tran IHhi avg i(VH) from={t2-5u} to={t2-0.1u}
meas tran ILhi avg i(VL) from={t2-5u} to={t2-0.1u}
meas tran IHlo avg i(VH) from={tend-5u} to={tend-0.1u}
meas tran ILlo avg i(VL) from={tend-5u} to={tend-0.1u}
meas tran NAhi find v(xdut.na) at={t2-0.1u}
meas tran NBhi find v(xdut.nb) at={t2-0.1u}
meas tran Xhi find v(x) at={t2-0.1u}
meas tran NAlo find v(xdut.na) at={tend-0.1u}
meas tran NBlo find v(xdut.nb) at={tend-0.1u}
meas tran Xlo find v(x) at={tend-0.1u}
meas tran NAmin5 min v(xdut.na) from={t2-5u} to={t2-0.1u}
* glitch checks: X before the rising edge and during the settled parts of both phases
meas tran Xmax0 max v(x) from=1u to=@T1@
meas tran Xmaxlo max v(x) from={t2+@TL@/2} to={tend}
meas tran Xminhi min v(x) from={@T1@+@TH@/2} to={t2}
meas tran tplh trig v(a) val={@VL@/2} rise=1 targ v(x) val={@VH@/2} rise=1
meas tran tphl trig v(a) val={@VL@/2} fall=1 targ v(x) val={@VH@/2} fall=1
meas tran EHr integ pvh from=@T1@ to={t2}
meas tran ELr integ pvl from=@T1@ to={t2}
meas tran EHf integ pvh from={t2} to={tend}
meas tran ELf integ pvl from={t2} to={tend}
let EHrd = EHr - (-IHhi*@VH@)*@TH@
let EHfd = EHf - (-IHlo*@VH@)*@TL@
let ELrd = ELr - (-ILhi*@VL@)*@TH@
let ELfd = ELf - (-ILlo*@VL@)*@TL@
let Etr = (EHrd+EHfd+ELrd+ELfd)/2
echo "RES tplh= $&tplh"
echo "RES tphl= $&tphl"
echo "RES Xhi= $&Xhi"
echo "RES Xlo= $&Xlo"
echo "RES Xmax0= $&Xmax0"
echo "RES Xmaxlo= $&Xmaxlo"
echo "RES Xminhi= $&Xminhi"
echo "RES NAhi= $&NAhi"
echo "RES NBhi= $&NBhi"
echo "RES NAlo= $&NAlo"
echo "RES NBlo= $&NBlo"
echo "RES NAmin5= $&NAmin5"
echo "RES IHhi= $&IHhi"
echo "RES ILhi= $&ILhi"
echo "RES IHlo= $&IHlo"
echo "RES ILlo= $&ILlo"
echo "RES EHr= $&EHrd"
echo "RES ELr= $&ELrd"
echo "RES EHf= $&EHfd"
echo "RES ELf= $&ELfd"
echo "RES Etr= $&Etr"
.endc
.end
