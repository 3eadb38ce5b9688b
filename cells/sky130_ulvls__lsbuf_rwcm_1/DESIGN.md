# sky130_ulvls__lsbuf_rwcm_1 — revised Wilson current-mirror up-shifter (schematic level)

Paper Fig. 8 / Sec. IV, 1.8 V devices only. Source of truth: `sky130_ulvls__lsbuf_rwcm_1.sch` (+ `.sym`,
pins in order `A X VDDL VPWR VGND VPB VNB`). Internal nets `NA NB NC ND` = paper nodes A B C D (the cell
input pin is `A`); `INB` = input-inverter output; `NE1` = diode-chain tap.

Topology: input inverter MIN_P/MIN_N on VDDL (MIN_P body = VDDL, own nwell island) → INB.
Source path `NB –M1(gate A)– NC –M7(gate ND)– VGND` (feedback NMOS below M1, cut by ND when NA is high).
Diode chain `NB –M9(diode)– NE1 –M8(gate A)– VGND` keeps NB ≈ VDDH−0.47 V while A=1 so M4 holds NA at VDDH.
M3 diode PMOS VPWR→NB, M4 mirror PMOS VPWR→NA (gate NB), M2 (gate INB) pulls NA down.
Output buffer on VDDH: NA → MO1 → ND → MO2 → X.
The paper's M5/M6 (stacked 3.3 V native devices for I/O-voltage tolerance) are dropped: not needed for VDDH ≤ 1.8 V.
Only one chain diode (M9) is needed with sky130 1.8 V devices (with 2-3 diodes the chain current falls to a few pA
and the NA drop comes back at ss: 3 diodes + std-Vt mirror gave 350-580 mV drop at ss).

## Sizes (14 devices, all nf=1, m=1)

| device | model | W (µm) | L (µm) | role |
|---|---|---|---|---|
| MIN_P | pfet_01v8 | 0.42 | 0.15 | input inverter pull-up on VDDL (body VDDL); std pfet is stronger than lvt nfet at 0.3 V |
| MIN_N | nfet_01v8_lvt | 0.42 | 0.15 | input inverter pull-down |
| M1 | nfet_01v8_lvt | 1.00 | 0.15 | input transistor, NB→NC, gate A |
| M7 | nfet_01v8 | 0.42 | 0.15 | feedback NMOS NC→VGND, gate ND (cuts source current after switching) |
| M8 | nfet_01v8_lvt | 0.42 | 0.15 | diode-chain switch NE1→VGND, gate A |
| M9 | nfet_01v8 | 0.42 | 0.15 | chain diode NB→NE1 (gate=drain=NB) |
| M2 | nfet_01v8_lvt | 1.26 | 0.15 | NA pull-down, gate INB |
| M3 | pfet_01v8_hvt | 0.42 | 0.15 | diode PMOS VPWR→NB |
| M4 | pfet_01v8_hvt | 0.84 | 0.15 | mirror PMOS VPWR→NA (×2), gate NB |
| MO1_P | pfet_01v8_hvt | 0.42 | 1.00 | output inverter 1 pull-up (long L: limits crowbar while NA moves slowly) |
| MO1_N | nfet_01v8 | 0.42 | 0.15 | output inverter 1 pull-down |
| MO2_P | pfet_01v8_hvt | 0.84 | 0.15 | output inverter 2 pull-up (drives X) |
| MO2_N | nfet_01v8 | 0.42 | 0.15 | output inverter 2 pull-down |

Total gate width: NMOS 5.0 µm (7 devices on VGND side + MIN_N), VDDH PMOS 2.52 µm (4 devices), VDDL PMOS 0.42 µm.

Why hvt: M3/M4 — with pfet_01v8 the mirror M4 leaked 0.54 nA into NA with A=0 (tt), now 33 pA total;
MO1_P/MO2_P — off-state leakage of the output stages. hvt pfets are only used at L=0.15 or L=1.0:
pfet_01v8_hvt W=0.42 L=0.5 aborts in the ss model set (BSIM parameter check) — every sizing was run at tt and ss.

INWE (paper Sec. IV-C) checked in the sky130 models: nfet_01v8_lvt at Vgs=0.3 V, Vds=1.8 V, tt: W=1.26 single finger
11.3 nA, 3×W=0.42 (m=3) 4.5 nA, 1×0.42 1.51 nA (ss: 1.79 nA vs 0.62 nA). The models show a *normal* narrow-width
effect, so multiple minimum fingers are worse; single wider devices are used.

## Bench

`scripts/sim/sch_bench.py sky130_ulvls__lsbuf_rwcm_1 [quick]` (template `…_tb.spice`; output in
`build/sky130_ulvls__lsbuf_rwcm_1/sim/`). xschem netlist of the .sch (simulation flavour, i.e. with ad/as/pd/ps;
the LVS flavour is netlisted too and its `.subckt` pin list checked). ngspice-45, `.lib … sky130.lib.spice tt|ss`,
`.option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15`, `tran 1n … 0 1n` (max step 1 ns everywhere), 25 °C.
Input A: linear ramp 0↔VDDL, **10–90 % slew 1 µs**. Load: 4 × sky130_fd_sc_hd__inv_1 on their own VDDH source.
Phases: A rises at 20 µs, held 40 µs (tt) / 150 µs (ss), then falls and is held as long. Settled values are averaged
over the last 5 µs of each phase (≥ 20 µs after the slowest edge). Energy per transition = (rise + fall)/2 of
∫V·I over each phase of VPWR and VDDL, minus the settled static current × phase length.

## Measured (schematic netlist)

| | tt 25 °C, VDDH 1.80, VDDL 0.30 | ss 25 °C, VDDH 1.60, VDDL 0.27 |
|---|---|---|
| tpLH (50 % A → 50 % X) | 1.02 µs | 8.0 µs |
| tpHL | 2.34 µs | 18.5 µs |
| FO4 (hd inv_1, at VDDL, same bench set) | 214 µs (tpHL 233 / tpLH 194) | 3.29 ms (5.02 / 1.55 ms) |
| delay in FO4 (mean of tpLH, tpHL / FO4) | 0.008 | 0.004 |
| X high / low (settled) | 1.8000 / 4 nV | 1.6000 / 1 nV |
| V(NA) A=1 / VDDH − V(NA) | 1.7997 V / **0.34 mV** | 1.5997 V / **0.33 mV** |
| V(NB) A=1 | 1.331 V | 1.139 V |
| V(NA), V(NB) A=0 | 1.3 mV, 1.511 V | 3.2 mV, 1.254 V |
| static I(VPWR) A=1 / A=0 | 545 pA / 33 pA | 26.6 pA / 8.6 pA |
| static I(VDDL) A=1 / A=0 | 2.24 pA / 0.19 pA | 0.20 pA / 0.026 pA |
| energy VPWR rise / fall | 368 / 806 fJ | 500 / 386 fJ |
| energy VDDL rise / fall | ≈0 / 0.32 fJ | ≈0 / 0.25 fJ |
| energy per transition (both supplies) | **587 fJ** | **443 fJ** |

Static A=1 current is the diode-chain current (M3–M9–M8), which is what holds NA at VDDH.
**Minimum VDDL at tt (25 °C, VDDH 1.80; full swing, drop ≤ 18 mV, no glitch; 400 µs phases, 10 ns max step): 0.16 V.**
At 0.15 V X still swings fully but the NA drop is 20 mV. Sweep (tpLH / tpHL): 0.30 V 1.02/2.34 µs, 0.25 V 2.16/5.92 µs,
0.20 V 5.62/17.6 µs, 0.16 V 12.0/44.9 µs (drop 3.8 mV), 0.15 V 14.1/57.1 µs (drop 20.4 mV → fail).
(The 10 ns step of the sweep reproduces the 1 ns tpLH at 0.30 V to 0.1 %; energies are only taken from the 1 ns runs.)

Aim not met on energy: the paper's 39 fJ/transition is not reached. The energy is crowbar current in MO1 while
NA moves at nA-level slew rates (NA is driven by a mirror of an lvt device at Vgs=0.3 V): with 1.8 V devices the
MO1 window (Vtn … VDDH−|Vtp|) is ~0.5–1.1 V wide, whereas the paper's 3.3 V output devices (Vt≈0.75 V at VDDH 1.8)
barely conduct. Tried: skewing MO1 high (std/wide pfet) 5–20 pJ (worse), L=1 on both MO1 devices 715 fJ, min-L
MO1 5.3 pJ, more mirror gain (M4 2.0 µm) no gain. Further levers (not done): a stacked/current-starved MO1, or
accepting more chain current. The delay aim is met by a wide margin in FO4 units (the FO4 reference here is the
kit inv_1 with std/hvt devices at 0.3 V; the paper measured at FO4 input slope, we use a 1 µs slew — state both
when comparing; energy grows with input slew).

## Feedback-cut mutants (bench detects both)

Mutant = M7 gate disconnected from ND and tied to VGND (M7 always off) or VPWR (M7 always on); made by `sed` on the
simulation netlist. As expected of a diode-chain shifter, both still convert with full swing and no drop, so the bench bounds the
static current and the delay:

| bound (good must meet, mutant must break one) | tt | ss | good tt / ss | M7→VGND tt / ss | M7→VPWR tt / ss |
|---|---|---|---|---|---|
| static I(VPWR), A=1 ≤ | 1.5 nA | 0.10 nA | 0.545 nA / 26.6 pA | 0.544 nA / 26.4 pA | **3.34 nA / 231 pA** |
| tpLH ≤ | 2.0 µs | 16 µs | 1.02 / 8.0 µs | **3.18 / 43.6 µs** | 1.02 / 8.0 µs |
| static I(VPWR), A=0 ≤ | 0.2 nA | 0.05 nA | 33 / 8.6 pA | 23 / 7.1 pA | 33 / 8.6 pA |
| tpHL ≤ | 5 µs | 40 µs | 2.34 / 18.5 µs | 2.34 / 18.5 µs | 2.35 / 18.7 µs |
| plus: X within 1 % of rails, no X glitch, VDDH − V(NA) ≤ 18 mV | | | pass | pass | pass |

Margins of the good cell: static A=1 2.75× (tt) / 3.8× (ss) below the limit, mutant 2.2× / 2.3× above;
tpLH 2.0× below, mutant 1.6× / 2.7× above.

## Layout notes (for whoever draws it)

7 NMOS in the outer bands (M1, M7, M2, M8, M9, MO1_N, MO2_N) + MIN_N, 4 VDDH PMOS in the middle band (M3, M4,
MO1_P L=1, MO2_P), MIN_P in its own VDDL nwell island (nwell spacing 1.27 µm to the VDDH well). Share diffusion
where nets allow: M1/M7 (NC), M8/M9 (NE1), M3/M4 (VPWR), MO1_N/MO2_N (VGND), MO1_P/MO2_P (VPWR). Keep NA and NB
small (they are slow, high-impedance nodes); NB is a mirror gate — keep M3/M4 adjacent and same orientation.

### Edges (issue 32: the cell's own GDS abutted as a placer abuts it)
M1 and M2 (lvt) start 0.37 µm above the bottom edge, the other band-A devices 0.30: the kit's Magic tech
grows LVTN 0.18 round an lvt gate, and a mirrored neighbour (an MX double row under an R0 one) brings its
own LVTN to the shared edge, so each keeps half of lvtn.2's 0.38 µm (`LVTN_ENC`, `LVTN_SPACE` in
`tech/tech.tcl`). Before, its LVTN ended 0.12 µm from the edge and two such cells left 0.24 µm (2 lvtn.2
items from the kit deck, none from Magic, whose own GDS output bridges LVTN). The INB gate contact moved up
with M2 (licon.14). The implant hints are the frame's, at the kit's band edges (NSDM to 1.015 µm, PSDM from
1.355), so a kit tap cell beside it meets nsdm.1/psdm.1 exactly. Post-extraction figures moved by < 1 %
(`reports/liberty.md`).
NC (M1's source column) keeps two of its three contacts, so NB's li from M1's drain passes over it at li.3.

## Skewed corners (outside the library: not characterised, not checked)

The library ships tt and ss 25 C. A DC operating point of the schematic at the skewed corners (1.80 / 0.30 V,
25 C; ff 1.98 / 0.33 V) finds the cell sound everywhere except `fs`: there the 0.3 V input inverter loses its
ratio, INB stays at 0.29 V with A = VDDL (MIN_P's off-current beats MIN_N at Vgs 0.3 V), M2 stays on and node A
sits at 0.77 V with 295 nA drawn from VDDH (the R+C netlist agrees: V(NA) 0.77 V, X still high). Drop at A=1:

| MIN_P (pfet_01v8, W 0.42) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| L 0.15 (now) | 0.35 mV | 0.35 | 0.87 | 0.09 | **1034** |
| L 0.18 | 0.35 | 0.34 | 0.87 | 0.09 | 9.3 |
| L 0.20 | 0.35 | 0.34 | 0.87 | 0.09 | 3.6 |
| L 0.25 | 0.35 | 0.34 | 0.87 | 0.09 | 2.7 |
| pfet_01v8_hvt L 0.15 | 0.35 | 0.34 | 0.87 | 0.09 (A=0 broken: V(NA) 1.54 V) | 2.6 |

So a longer MIN_P (L 0.20-0.25, shared by all three shifters through `ulvls::input_stage`) re-centres the
input inverter for all five corners; lsbuf_wcm_1 then still fails `sf` (282 mV) on its own mirror ratio. Not
changed here: skewed corners need their own issue (corner set, characterisation, checks).
