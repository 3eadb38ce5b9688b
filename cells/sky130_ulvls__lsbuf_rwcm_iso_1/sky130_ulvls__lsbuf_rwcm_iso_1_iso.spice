* Isolation bench for sky130_ulvls__lsbuf_rwcm_iso_1 (template for scripts/sim/spice.py).
* corner @CORNER@  @TEMP@ C  VDDH=@VDDH@ V  VDDL=@VDDL@ V   netlist @NETLIST@
* Pins: A SLEEP X VDDL VPWR VGND VPB VNB.  Every DUT has its own VDDH source (VPWR = VPB) so each
* supply current is measured alone. "Floating" = node tied to VGND only through 1 Pohm.
* 1. Static, SLEEP = VDDH (op point): VDDL in {0, 0.15, 0.30} V x A in {0, VDDL}, plus VDDL floating
*    with A = 0 and with A floating. Printed per case (v000a0 = VDDL 0 V, A 0; a1 = A at VDDL; flt = VDDL
*    floating, afl = A floating too): xs_rel_<case> = V(X)/VDDH, ihs_pa_<case> = VDDH supply current
*    (pA, VPWR + VPB, positive = drawn from the supply).
* 2. VDDL ramp 0 -> 0.30 -> 0 V (linear, 5 us up from t=1 us, 5 us down), SLEEP = VDDH, A = 0 / A = VDDL /
*    A floating: ramp_<a>_xmax_rel = max V(X)/VDDH over the whole run.
* 3. SLEEP release (VDDL = @VDDL@ V settled, SLEEP falls VDDH -> 0 in 10 ns at t = 2 us, after the
*    sleep state from the op point): A = VDDL -> trel = delay SLEEP 50 % -> X 50 % rising, rel1_xend_rel;
*    A = 0 -> rel0_xmax_rel = max V(X)/VDDH from t=0 to the end (glitch), rel0_xend_rel.
*    A = VDDL in sleep, falling to 0 (1 us ramp, 1..2 us) before SLEEP falls at 4 us: rel10_xmax_rel, rel10_xend_rel
*    (M1's drain NBL is left discharged by the sleep period; checks that it does not disturb NB on release).
* 4. SLEEP entry (A = VDDL, SLEEP rises 0 -> VDDH in 10 ns at t = 2 us): tent = SLEEP 50 % -> X 50 % falling.
* Limits: check iso in spec/sky130_ulvls.yaml (read by scripts/checks/dc.py). In sleep NB rests at its
* A = 0 level, so release with A = 1 is one ordinary low-to-high conversion (R+C: about 1.2 us tt / 14 us ss;
* lsbuf_rwcm_1 R+C tpLH 1.3 us tt / 10.7 us ss); lsbuf_rwcm_1 without isolation draws 545 pA (tt) / 27 pA (ss)
* with A = 1, which the sleep-current limit keeps out.
* Input/SLEEP edges 10 ns, VDDL ramp 5 us.
* Load on each transient X: 4 x sky130_fd_sc_hd__inv_1 on their own supply VLD (not counted).
*
.lib @MODELS@ @CORNER@
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @NETLIST@
.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15
.temp @TEMP@
.param vh=@VDDH@ vl=@VDDL@
.subckt load4 x vld
XL1 x 0 0 vld vld y1 sky130_fd_sc_hd__inv_1
XL2 x 0 0 vld vld y2 sky130_fd_sc_hd__inv_1
XL3 x 0 0 vld vld y3 sky130_fd_sc_hd__inv_1
XL4 x 0 0 vld vld y4 sky130_fd_sc_hd__inv_1
.ends
VLD vld 0 {vh}
VSL sl 0 {vh}
* ---- 1. static, SLEEP = 1
V000 l000 0 0
V015 l015 0 0.15
V030 l030 0 0.30
RFLL lfl 0 1e15
RFLA afl 0 1e15
VHv000a0 hv000a0 0 {vh}
VHv000a1 hv000a1 0 {vh}
VHv015a0 hv015a0 0 {vh}
VHv015a1 hv015a1 0 {vh}
VHv030a0 hv030a0 0 {vh}
VHv030a1 hv030a1 0 {vh}
VHflta0 hflta0 0 {vh}
VHfltafl hfltafl 0 {vh}
XSv000a0 0    sl xv000a0 l000 hv000a0 0 hv000a0 0 sky130_ulvls__lsbuf_rwcm_iso_1
XSv000a1 l000 sl xv000a1 l000 hv000a1 0 hv000a1 0 sky130_ulvls__lsbuf_rwcm_iso_1
XSv015a0 0    sl xv015a0 l015 hv015a0 0 hv015a0 0 sky130_ulvls__lsbuf_rwcm_iso_1
XSv015a1 l015 sl xv015a1 l015 hv015a1 0 hv015a1 0 sky130_ulvls__lsbuf_rwcm_iso_1
XSv030a0 0    sl xv030a0 l030 hv030a0 0 hv030a0 0 sky130_ulvls__lsbuf_rwcm_iso_1
XSv030a1 l030 sl xv030a1 l030 hv030a1 0 hv030a1 0 sky130_ulvls__lsbuf_rwcm_iso_1
XSflta0  0    sl xflta0  lfl  hflta0  0 hflta0  0 sky130_ulvls__lsbuf_rwcm_iso_1
XSfltafl afl  sl xfltafl lfl  hfltafl 0 hfltafl 0 sky130_ulvls__lsbuf_rwcm_iso_1
* ---- 2. VDDL ramp 0 -> 0.30 -> 0 V, SLEEP = 1
VRMP lr 0 PWL(0 0 1u 0 6u 0.30 11u 0)
RRA arfl 0 1e15
XRa0  0    sl xra0  lr vld 0 vld 0 sky130_ulvls__lsbuf_rwcm_iso_1
XRa1  lr   sl xra1  lr vld 0 vld 0 sky130_ulvls__lsbuf_rwcm_iso_1
XRafl arfl sl xrafl lr vld 0 vld 0 sky130_ulvls__lsbuf_rwcm_iso_1
XLra0 xra0 vld load4
XLra1 xra1 vld load4
XLrafl xrafl vld load4
* ---- 3./4. SLEEP release and entry at VDDL = @VDDL@
VLN ln 0 {vl}
VSREL slrel 0 PWL(0 {vh} 2u {vh} 2.01u 0)
VSENT slent 0 PWL(0 0 2u 0 2.01u {vh})
XRel1 ln slrel xrel1 ln vld 0 vld 0 sky130_ulvls__lsbuf_rwcm_iso_1
XRel0 0  slrel xrel0 ln vld 0 vld 0 sky130_ulvls__lsbuf_rwcm_iso_1
XEnt1 ln slent xent1 ln vld 0 vld 0 sky130_ulvls__lsbuf_rwcm_iso_1
XLrel1 xrel1 vld load4
XLrel0 xrel0 vld load4
XLent1 xent1 vld load4
VA10 a10 0 PWL(0 {vl} 1u {vl} 2u 0)
VSREL2 slrel2 0 PWL(0 {vh} 4u {vh} 4.01u 0)
XRel10 a10 slrel2 xrel10 ln vld 0 vld 0 sky130_ulvls__lsbuf_rwcm_iso_1
XLrel10 xrel10 vld load4
.control
op
foreach c v000a0 v000a1 v015a0 v015a1 v030a0 v030a1 flta0 fltafl
  let xr = v(x$c)/@VDDH@
  let ih = -i(VH$c)*1e12
  echo "xs_rel_$c = $&xr"
  echo "ihs_pa_$c = $&ih"
end
* max step 10 ns: against 2 ns at tt, trel 1.225126 vs 1.225118 us, tent 0.998 vs
* 1.001 ns, glitch maxima both under 0.1 mV (limit 10 % VDDH), op values equal;
* 79 s instead of 425 s per corner (the input edges are breakpoints, so the
* integrator still takes small steps at every edge)
tran 2n 40u 0 10n
meas tran ramp_a0_xmax max v(xra0) from=0 to=40u
meas tran ramp_a1_xmax max v(xra1) from=0 to=40u
meas tran ramp_afl_xmax max v(xrafl) from=0 to=40u
meas tran trel trig v(slrel) val={@VDDH@/2} fall=1 targ v(xrel1) val={@VDDH@/2} rise=1
meas tran rel1_xend find v(xrel1) at=39.9u
meas tran rel0_xmax max v(xrel0) from=0 to=40u
meas tran rel0_xend find v(xrel0) at=39.9u
meas tran rel10_xmax max v(xrel10) from=0 to=40u
meas tran rel10_xend find v(xrel10) at=39.9u
meas tran tent trig v(slent) val={@VDDH@/2} rise=1 targ v(xent1) val={@VDDH@/2} fall=1
let r1 = ramp_a0_xmax/@VDDH@
let r2 = ramp_a1_xmax/@VDDH@
let r3 = ramp_afl_xmax/@VDDH@
let r4 = rel1_xend/@VDDH@
let r5 = rel0_xmax/@VDDH@
let r6 = rel0_xend/@VDDH@
echo "ramp_a0_xmax_rel = $&r1"
echo "ramp_a1_xmax_rel = $&r2"
echo "ramp_afl_xmax_rel = $&r3"
echo "rel1_xend_rel = $&r4"
echo "rel0_xmax_rel = $&r5"
echo "rel0_xend_rel = $&r6"
let r7 = rel10_xmax/@VDDH@
let r8 = rel10_xend/@VDDH@
echo "rel10_xmax_rel = $&r7"
echo "rel10_xend_rel = $&r8"
.endc
.end
