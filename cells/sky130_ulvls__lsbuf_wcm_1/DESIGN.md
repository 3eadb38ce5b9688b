# sky130_ulvls__lsbuf_wcm_1 — Wilson current-mirror up-shifter (schematic level)

Paper Fig. 2 / Sec. III, 1.8 V devices only. Source of truth: `sky130_ulvls__lsbuf_wcm_1.sch` (+ `.sym`, pins in
order `A X VDDL VPWR VGND VPB VNB`). Internal nets `NA NB NC ND` = paper nodes A B C D (the cell input pin is `A`);
`INB` = input-inverter output.

Topology: input inverter MIN_P/MIN_N on VDDL (MIN_P body = VDDL, own nwell island) → INB. M1 (gate A) pulls NC
to VGND; M5 feedback PMOS NB→NC with gate NA; M3 diode PMOS VPWR→NB; M4 mirror PMOS VPWR→NA (gate NB); M2 (gate INB)
pulls NA down. Output buffer on VDDH: NA → MO1 → ND → MO2 → X.

**Node A holds VDDH (drop 8.0 mV tt / 8.8 mV ss post-extraction, limit 18 mV), but it gets there on leakage
currents.** After the rising edge M5 cuts the source current; node A then sits where the mirror M4 (gate NB,
NB held by the diode M3 against M5's off-current) sources as much as M2 leaks. The threshold flavours set that
balance, not the widths: the first version (M3/M4 hvt, M5 standard) settled 288 mV (tt) low, and upsizing M4
17x only took 45 mV off (table below), which read like the paper's Wilson limit but was a leakage-ratio
problem. The last tens of mV are climbed on pA into fF: within 18 mV of VDDH ~40 us (tt) / ~300 us (ss) after
the edge (extracted), so this cell's checks run 150 us / 500 us phases (its `phase` in `spec/sky130_ulvls.yaml`). X is
at full swing after tpLH.

## Sizes (12 devices, all nf=1, m=1)

| device | model | W (µm) | L (µm) | role |
|---|---|---|---|---|
| MIN_P | pfet_01v8 | 0.42 | 0.15 | input inverter pull-up on VDDL (body VDDL) |
| MIN_N | nfet_01v8_lvt | 0.42 | 0.15 | input inverter pull-down |
| M1 | nfet_01v8_lvt | 1.00 | 0.15 | input transistor NC→VGND, gate A |
| M5 | pfet_01v8_lvt | 0.42 | 0.35 | feedback PMOS NB→NC, gate NA; lvt: its off-current holds NB ~150 mV below VDDH once cut, so M4 keeps sourcing |
| M3 | pfet_01v8 | 0.42 | 0.17 | diode PMOS VPWR→NB |
| M4 | pfet_01v8 | 0.84 | 0.17 | mirror PMOS VPWR→NA, gate NB; standard Vt to out-leak M2; L=0.17 keeps its A=0 leakage (NB higher) low |
| M2 | nfet_01v8_lvt | 1.26 | 0.15 | NA pull-down, gate INB |
| MO1_P | pfet_01v8_hvt | 0.42 | 1.00 | output inverter 1 pull-up (long L: crowbar limit) |
| MO1_N | nfet_01v8 | 0.42 | 0.15 | output inverter 1 pull-down |
| MO2_P | pfet_01v8_hvt | 0.84 | 0.15 | output inverter 2 pull-up |
| MO2_N | nfet_01v8 | 0.42 | 0.15 | output inverter 2 pull-down |

hvt where leakage matters: MO1_P/MO2_P (output-stage leakage). M3/M4 were hvt in the first version; that is
what left node A low (below). INWE: no benefit in the sky130 models (see rwcm DESIGN.md: W=1.26 single finger
11.3 nA vs 3×0.42 fingers 4.5 nA at Vgs=0.3 V, tt).

## Threshold flavour and length vs settled drop (the knob that works)

DC operating point with A = VDDL (= the settled transient: extracted 7.76 mV both ways at tt), schematic devices
without junction geometry, tt 1.80/0.30 V and ss 1.60/0.27 V; I(VDDH) A=0 is the DC value.

| M3 / M4 | M5 | M2 L | drop tt / ss (mV) | I(VDDH) A=0 tt / ss (pA) | note |
|---|---|---|---|---|---|
| hvt 0.15 | pfet 0.42/0.15 | 0.15 | 288 / 303 | 21 / 3.2 | first version |
| hvt 0.15 | lvt 0.42/0.35 | 0.15 | 131 / 170 | 21 / 3.2 | |
| pfet 0.15 | pfet 0.42/0.15 | 0.15 | 30 / 23 | — | |
| M3 hvt, M4 pfet 0.15 | pfet 0.42/0.15 | 0.15 | 2 / 3 | 12100 / 470 | A=0 broken: V(NA) 0.92 V |
| pfet 0.15 | lvt 0.42/0.35 | 0.15 | 3.5 / 3.7 | 421 / 36 | A=0 leakage over the 0.2 nA limit |
| pfet 0.16 | lvt 0.42/0.35 | 0.15 | 5.3 / 5.4 | 166 / 17 | |
| **pfet 0.17** | **lvt 0.42/0.35** | **0.15** | **7.8 / 7.6** | **77 / 9.2** | **chosen** |
| pfet 0.18 | lvt 0.42/0.35 | 0.15 | 10.9 / 14.2 | 42 / 3.7 | ss margin too small |
| pfet 0.20 | lvt 0.42/0.35 | 0.15 | 32 / 41 | 11 / 1.4 | |

M2 at L=0.25 halves the drop again (0.8 / 2.5 mV) but its drive loss made tpHL 11.2 µs post-extraction (limit
7 µs); M4 at W=0.42 cuts the A=0 leakage 3x but settles past 400 µs at ss. A wider lvt M5 (0.84, 1.26) settles
faster but pulls NB down harder on the falling edge (slower tpHL).

Settling of the extracted cell (transient, drop after the rising edge / I(VDDH) after the falling edge):

| time after edge | 40 µs | 80 µs | 120 µs | 200 µs | 300 µs | 500 µs |
|---|---|---|---|---|---|---|
| drop tt (mV) / I(VDDH) A=0 tt (pA) | 10.9 / 224 | 7.8 / 120 | 7.8 / 96 | 7.8 / 82 | 7.8 / 78 | |
| drop ss (mV) / I(VDDH) A=0 ss (pA) | | 103 / 128 | | 31.6 / 65 | 13.4 / 31 | 7.9 / 18 |

Outside the library's corners (tt and ss 25 C) the balance does not hold: DC drop at ff 1.98/0.33 V 14.9 mV,
but at the skewed corners (1.80/0.30 V, 25 C) sf 282 mV and fs 465 mV (the first version: 606 / 734 mV). A
library that adds skewed corners has to re-centre this ratio (or use a topology that holds node A actively);
lsbuf_rwcm_1 does not hold node A at fs either (V(NA) 0.77 V, 295 nA static, post-extraction). The fs failure of
both is the shared 0.3 V input inverter (INB stays high; a MIN_P of L 0.25 brings wcm's fs drop to 0.09 mV, see
the rwcm DESIGN.md); sf is this cell's own mirror ratio and stays.

## First version: M4 width vs NA drop (M3/M4 hvt, M5 pfet_01v8; 40 µs / 150 µs phases)

Width does not move the balance: 17× wider M4 took 45 mV off at tt while tpHL and energy grew 1.8–2×.

| M4 W (µm) | drop tt (mV) | drop ss (mV) | tpHL tt / ss (µs) | E/transition tt / ss (fJ) |
|---|---|---|---|---|
| 0.42 | 368 | 498 | 2.69 / 19.1 | 675 / 406 |
| 0.84 | 340 | 396 | 3.37 / 36.6 | 666 / 386 |
| 2.0 | 353 | 374 | 3.67 / 46.8 | 706 / 414 |
| 7.0 | 296 | 265 | 5.91 / 97.6 | 1228 / 783 |

## Bench

`scripts/sim/sch_bench.py sky130_ulvls__lsbuf_wcm_1 [quick]` (template `…_tb.spice`; output in
`build/sky130_ulvls__lsbuf_wcm_1/sim/`). Identical method to the rwcm bench: xschem netlist of the .sch (simulation
flavour with ad/as/pd/ps; LVS-flavour pin list checked), ngspice-45, `.option method=gear reltol=1e-4 abstol=1e-15
gmin=1e-15`, max step 1 ns, 25 °C, input A linear ramp 0↔VDDL with **10–90 % slew 1 µs**, load 4 × hd inv_1 on their
own supply, phases 150 µs (tt) / 500 µs (ss) for this cell (40 / 150 µs for the others), settled values = mean of the last 5 µs of a phase, energy per transition
= (rise+fall)/2 of ∫V·I of VPWR and VDDL minus static current × phase length.

## Measured (schematic netlist)

| | tt 25 °C, VDDH 1.80, VDDL 0.30 | ss 25 °C, VDDH 1.60, VDDL 0.27 |
|---|---|---|
| tpLH / tpHL | 1.30 µs / 3.72 µs | 10.6 µs / 33.9 µs |
| FO4 (hd inv_1 at VDDL) | 214 µs | 3.29 ms |
| X high / low | 1.8000 V / 4 nV | 1.6000 V / 1 nV |
| V(NA) A=1 / VDDH − V(NA) | 1.792 V / **8.0 mV (limit 18 mV)** | 1.592 V / **7.8 mV** |
| V(NB) A=1 | 1.647 V | 1.482 V |
| V(NA), V(NB) A=0 | 3.4 mV, 1.725 V | 5.2 mV, 1.510 V |
| static I(VPWR) A=1 / A=0 | 27.8 pA / 73.8 pA | 2.1 pA / 12.7 pA |
| static I(VDDL) A=1 / A=0 | 2.24 pA / 0.18 pA | 0.20 pA / 0.020 pA |
| energy VPWR rise / fall | 283 / 1695 fJ | 200 / 795 fJ |
| energy VDDL rise / fall | ≈0 / 0.32 fJ | ≈0 / 0.25 fJ |
| energy per transition | **989 fJ** | **498 fJ** |

The falling-edge energy is the Wilson contention (M5 opens NB into the discharged NC while M2 pulls NA down) plus
the slow decay of the A=0 leakage, integrated over the phase above its settled value.

## Feedback-cut mutants (bench detects both)

M5 gate disconnected from NA and tied to VGND (M5 always on) or VPWR (M5 always off), by `sed` on the netlist.

| bound (good must meet, mutant must break one) | tt | ss | good tt / ss | M5→VGND tt / ss | M5→VPWR tt / ss |
|---|---|---|---|---|---|
| static I(VPWR), A=1 ≤ | 0.5 nA | 0.10 nA | 27.8 / 2.1 pA | **3.33 nA / 249 pA** | 25.9 / 4.7 pA |
| tpLH ≤ | 2.5 µs | 20 µs | 1.30 / 10.6 µs | 1.08 / 8.23 µs | **21.3 / 256 µs** |
| static I(VPWR), A=0 ≤ | 0.2 nA | 0.05 nA | 73.8 / 12.7 pA | 72.5 / 10.9 pA | 99.5 / 20.9 pA |
| tpHL ≤ | 7 µs | 75 µs | 3.72 / 33.9 µs | 2.44 / 19.7 µs | 2.30 / 12.4 µs |
| drop ≤ 18 mV, X within 1 % of rails, no glitch | | | pass | pass | ss: **drop 511 mV, glitch** |

M5 always off still converts, through M4's subthreshold current alone, 16× (tt) / 24× (ss) slower; post-extraction
the fbcut mutant (M5's gate tied to NB) is rejected the same way (tpLH 4.5 / 68 µs).

Minimum VDDL (tt, VDDH 1.80, 400 µs phases, 10 ns max step, full swing + drop ≤ 18 mV + no glitch): every step
down to the end of the sweep, 0.15 V, passes (tpLH / tpHL 10.9 / 173 µs, drop 12.3 mV); 0.20 V: 6.9 / 40.1 µs.
Post-extraction sweep (reports/compare_kit.md) goes further.

## Layout notes

15 sites (the rwcm is 14): the lvt M5 is 0.35 long and its gate sits 0.415 from M3's across the shared NB diffusion
(lvtn.3b); the p+ implant of the right neighbour's tap keeps the last 0.38 µm of the top row free of diffusion.
5 NMOS (M1, M2, MIN_N, MO1_N, MO2_N) in the outer bands, 5 VDDH PMOS (M3, M4, M5, MO1_P L=1, MO2_P) in the middle
band, MIN_P in its own VDDL nwell island. M5's body is VPB (VDDH nwell) as in the schematic.

### Edges (issue 32: the cell's own GDS abutted as a placer abuts it)
M1 and M2 (lvt) start 0.37 µm above the bottom edge, the other band-A devices 0.30: the kit's Magic tech
grows LVTN 0.18 round an lvt gate, and a mirrored neighbour (an MX double row under an R0 one) brings its
own LVTN to the shared edge, so each keeps half of lvtn.2's 0.38 µm (`LVTN_ENC`, `LVTN_SPACE` in
`tech/tech.tcl`). Before, its LVTN ended 0.12 µm from the edge and two such cells left 0.24 µm (2 lvtn.2
items from the kit deck, none from Magic, whose own GDS output bridges LVTN). The INB gate contact moved up
with M2 (licon.14). The NSDM hints are the frame's, at the kit's band edges (to 1.015 µm, from 4.425), so a
kit tap cell beside it meets nsdm.1 exactly (before: 1.045, 0.35 µm from the tap's ntap NSDM). Post-extraction figures moved by < 1 %
(`reports/liberty.md`).
