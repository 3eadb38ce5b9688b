# sky130_ulvls__lsbuf_wcm_1 — Wilson current-mirror up-shifter (schematic level)

Paper Fig. 2 / Sec. III, 1.8 V devices only. Source of truth: `sky130_ulvls__lsbuf_wcm_1.sch` (+ `.sym`, pins in
order `A X VDDL VPWR VGND VPB VNB`). Internal nets `NA NB NC ND` = paper nodes A B C D (the cell input pin is `A`);
`INB` = input-inverter output.

Topology: input inverter MIN_P/MIN_N on VDDL (MIN_P body = VDDL, own nwell island) → INB. M1 (gate A) pulls NC
to VGND; M5 feedback PMOS NB→NC with gate NA; M3 diode PMOS VPWR→NB; M4 mirror PMOS VPWR→NA (gate NB); M2 (gate INB)
pulls NA down. Output buffer on VDDH: NA → MO1 → ND → MO2 → X.

**Known limit (not hidden): the 18 mV NA-drop limit is NOT met.** After the rising edge M5 cuts the source
current, NB rises and NA settles 340 mV (tt) / ~400 mV (ss) below VDDH. Upsizing M4 does not fix it (sweep below),
exactly as the paper reports (Sec. III, Fig. 5). The limit stays at 18 mV; use `sky130_ulvls__lsbuf_rwcm_1`.
The runner therefore ends with `RESULT: FAIL` (good cell violates `drop`), all other checks pass.

## Sizes (12 devices, all nf=1, m=1)

| device | model | W (µm) | L (µm) | role |
|---|---|---|---|---|
| MIN_P | pfet_01v8 | 0.42 | 0.15 | input inverter pull-up on VDDL (body VDDL) |
| MIN_N | nfet_01v8_lvt | 0.42 | 0.15 | input inverter pull-down |
| M1 | nfet_01v8_lvt | 1.00 | 0.15 | input transistor NC→VGND, gate A |
| M5 | pfet_01v8 | 0.42 | 0.15 | feedback PMOS NB→NC, gate NA (hvt here made the drop worse: 590 mV tt) |
| M3 | pfet_01v8_hvt | 0.42 | 0.15 | diode PMOS VPWR→NB |
| M4 | pfet_01v8_hvt | 0.84 | 0.15 | mirror PMOS VPWR→NA, gate NB |
| M2 | nfet_01v8_lvt | 1.26 | 0.15 | NA pull-down, gate INB |
| MO1_P | pfet_01v8_hvt | 0.42 | 1.00 | output inverter 1 pull-up (long L: crowbar limit; also keeps the static current low with NA 0.34 V below VDDH) |
| MO1_N | nfet_01v8 | 0.42 | 0.15 | output inverter 1 pull-down |
| MO2_P | pfet_01v8_hvt | 0.84 | 0.15 | output inverter 2 pull-up |
| MO2_N | nfet_01v8 | 0.42 | 0.15 | output inverter 2 pull-down |

hvt where leakage matters: M3/M4 (mirror leakage into NA with A=0), MO1_P/MO2_P (output-stage leakage).
hvt pfets only at L=0.15 / 1.0 (hvt W=0.42 L=0.5 aborts in the ss model set). INWE: no benefit in the sky130
models (see rwcm DESIGN.md: W=1.26 single finger 11.3 nA vs 3×0.42 fingers 4.5 nA at Vgs=0.3 V, tt).

## M4 width vs NA drop (the topology limit)

Same cell, only M4 (pfet_01v8_hvt, L=0.15) changed; bench as below (tt 1.80/0.30 V, ss 1.60/0.27 V, 1 µs slew).

| M4 W (µm) | drop tt (mV) | drop ss (mV) | tpLH tt / ss (µs) | tpHL tt / ss (µs) | E/transition tt / ss (fJ) |
|---|---|---|---|---|---|
| 0.42 | 368 | 498 | 1.65 / 18.9 | 2.69 / 19.1 | 675 / 406 |
| 0.84 (chosen) | 340 | 396 | 1.18 / 9.1 | 3.37 / 36.6 | 666 / 386 |
| 1.26 | 356 | 393 | 1.18 / 8.7 | 3.40 / 39.3 | 670 / 391 |
| 2.0 | 353 | 374 | 1.17 / 8.0 | 3.67 / 46.8 | 706 / 414 |
| 4.0 | 332 | 319 | 1.19 / 8.5 | 4.52 / 64.1 | 869 / 509 |
| 7.0 | 296 | 265 | 1.28 / 9.5 | 5.91 / 97.6 | 1228 / 783 |
| 0.84, M5 = pfet_01v8_hvt | 592 | 681 | 1.24 / 21.6 | 3.62 / 10.9 | 1032 / 1062 |

Drop falls by only ~45 mV (tt) for a 17× wider M4 while tpHL and energy grow 1.8–2× — far from 18 mV.

## Bench

`scripts/sim/sch_bench.sh sky130_ulvls__lsbuf_wcm_1 [quick]` (template `…_tb.spice`; output in
`build/sky130_ulvls__lsbuf_wcm_1/sim/`). Identical method to the rwcm bench: xschem netlist of the .sch (simulation
flavour with ad/as/pd/ps; LVS-flavour pin list checked), ngspice-45, `.option method=gear reltol=1e-4 abstol=1e-15
gmin=1e-15`, max step 1 ns, 25 °C, input A linear ramp 0↔VDDL with **10–90 % slew 1 µs**, load 4 × hd inv_1 on their
own supply, phases 40 µs (tt) / 150 µs (ss), settled values = mean of the last 5 µs of a phase, energy per transition
= (rise+fall)/2 of ∫V·I of VPWR and VDDL minus static current × phase length.

## Measured (schematic netlist)

| | tt 25 °C, VDDH 1.80, VDDL 0.30 | ss 25 °C, VDDH 1.60, VDDL 0.27 |
|---|---|---|
| tpLH / tpHL | 1.18 µs / 3.37 µs | 9.12 µs / 36.6 µs |
| FO4 (hd inv_1 at VDDL) | 214 µs | 3.29 ms |
| X high / low | 1.8000 V / 4 nV | 1.6000 V / 1 nV |
| V(NA) A=1 / VDDH − V(NA) | 1.460 V / **340 mV (FAIL, limit 18 mV)** | 1.204 V / **396 mV (FAIL)** |
| V(NB) A=1 | 1.500 V | 1.265 V |
| V(NA), V(NB) A=0 | 1.4 mV, 1.509 V | 5.1 mV, 1.240 V |
| static I(VPWR) A=1 / A=0 | 10.9 pA / 34.2 pA | 1.7 pA / 12.8 pA |
| static I(VDDL) A=1 / A=0 | 2.24 pA / 0.20 pA | 0.20 pA / 0.048 pA |
| energy VPWR rise / fall | 286 / 1046 fJ | 255 / 516 fJ |
| energy VDDL rise / fall | ≈0 / 0.29 fJ | ≈0 / 0.22 fJ |
| energy per transition | **666 fJ** | **386 fJ** |

## Feedback-cut mutants (bench detects both)

M5 gate disconnected from NA and tied to VGND (M5 always on) or VPWR (M5 always off), by `sed` on the netlist.

| bound (good must meet, mutant must break one) | tt | ss | good tt / ss | M5→VGND tt / ss | M5→VPWR tt / ss |
|---|---|---|---|---|---|
| static I(VPWR), A=1 ≤ | 0.5 nA | 0.10 nA | 10.9 pA / 1.7 pA | **2.87 nA / 208 pA** | 2.9 pA / 0.85 pA |
| tpLH ≤ | 2.5 µs | 20 µs | 1.18 / 9.12 µs | 1.08 / 8.34 µs | **never switches (both)** |
| static I(VPWR), A=0 ≤ | 0.2 nA | 0.05 nA | 34 / 12.8 pA | 31 / 8.1 pA | 3.6 / 0.8 pA |
| tpHL ≤ | 7 µs | 75 µs | 3.37 / 36.6 µs | 2.34 / 18.6 µs | — |
| X within 1 % of rails, no glitch | | | pass | pass | **X stuck low** |

(The drop check is not counted for mutant detection; M5→VGND actually removes the drop, at 260× the static current.)

Margins: static A=1 good 46× (tt) / 58× (ss) below the limit, M5→VGND 5.7× / 2.1× above; tpLH good 2.1× / 2.2× below.
Minimum VDDL (tt, VDDH 1.80, 400 µs phases, 10 ns max step): with the drop limit included there is none (the drop
fails at every VDDL). Full swing alone holds down to the end of the sweep, 0.15 V (tpLH / tpHL 21.5 / 88.3 µs);
0.20 V: 7.6 / 26.8 µs. Note the WCM drop creeps slowly: V(NA) is 1.460 V after 40 µs but 1.508 V after 400 µs
(drop 292 mV at 0.30 V) — still 16× over the limit.

## Layout notes

5 NMOS (M1, M2, MIN_N, MO1_N, MO2_N) in the outer bands, 5 VDDH PMOS (M3, M4, M5, MO1_P L=1, MO2_P) in the middle
band, MIN_P in its own VDDL nwell island. M5's body is VPB (VDDH nwell) as in the schematic.
