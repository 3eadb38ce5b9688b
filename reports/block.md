# ulvls_demo: a routed block with the library and the bank32 macro

`make test-block` (stage `block`, fragment `mk/30_block.mk`) runs
`blocks/ulvls_demo` through OpenROAD-flow-scripts on sky130hd into
`build/block/` (ORFS `WORK_HOME`; nothing is written to `$FLOW_HOME`, nothing
routed is committed), then signs it off. `make block` runs the flow only;
`BLOCK_BANK=0` builds the leaf-cell-only variant (no macro).
Every figure below is checked against the file named beside it by
`scripts/bench/report_check.py block` (stage `bankbench`).

## Design
- RTL `ulvls_demo.v`: a 32-bit VDDL bus -> `sky130_ulvls__bank32` (hard macro) ->
  32 flops; 3 VDDL inputs -> `lsbuf_wcm_1`, `lsbuf_rwcm_1`, `lsbuf_rwcm_iso_1`
  (SLEEP held low by `tie_1`) -> 3 flops; XOR-reduction of all 35 shifted bits
  into a parity flop. 1.8 V logic from the kit hd library.
  (Bus width: the A pins of `lef/sky130_ulvls__bank32.lef`; flops: the `q`,
  `qs` and `par` flip-flops of the routed netlist `6_final.v`; leaf shifters:
  `build/results/block/route.log`; shifted bits: the shifter arcs timed in
  `build/results/block/sta.log`; VDDH of the flow corner: the spec.)
- `leafrow.tcl` (TAPCELL_TCL): every leaf cell placed by hand, FIRM, abutted in
  one double row, each shifter with a library tap on its right (its VDDH nwell
  reaches only its right edge); tap and fill cells are physical-only instances;
  library fill cells as guard bands in the double rows above and below; then
  the kit taps. `macro_place.tcl`: bank32 fixed right of centre.
- PDN (`pdn.tcl` + `pdn_vddl.tcl`): platform VDD/VSS grid (met1 follow-pins,
  met4/met5 stripes; anchored pin patterns), plus VDDL as a secondary supply:
  met5 + met4 stripes -> via3 -> a met3 bar over each library row -> a via2 onto
  the met2 VDDL strap of every leaf cell; bank32's met4 VGND/VPWR/VDDL pins get
  met4-met5 vias from a macro grid. VDDL has no met1 shape and no row rail. The
  double rows are taken out while pdngen runs (it would draw a 5.44 um row's
  top rail as power where the single rows have ground) and put back after
  (row height: the site `sky130_ulvls_dbl` of `lef/sky130_ulvls.lef`).
- Clock 100 us (10 kHz; spec `block.clock.period`): at VDDL = 0.3 V (the flow
  corner's, spec) a shifter takes microseconds.

## Results
Figures of `make test-block` with the spec's SDC (1 us input transition,
derates 0.95 / 1.05): the sign-off checks of the flow in
`build/results/block/` (`route.log`, `drc.log`, `lvs.log`, `sta.log`); a
fresh clone reproduces them (the flow runs with fixed seeds). Neither the
flow's wall time nor its result file hashes are figures of this report: they
change from run to run and from folder to folder with the same result
(`flow_check.log` and `route.log` give them).

| item | value | source |
|---|---|---|
| router violations (final) | 0; `5_route_drc.rpt`: 0 items | `route.log` |
| antenna violations | 0 (check_antennas on `6_final.odb`) | `route.log` |
| check_placement | passes; 0 of 2582 instances unplaced | `route.log` |
| leaf cells | wcm, rwcm, iso, tie: 1 each; tap_1: 4; fill_1, fill_2, fill_4: 1 each; all on even double rows | `route.log` |
| supplies | VDD, VSS, VDDL: all shapes connected (check_power_grid); 11 VDDL via2 on the 11 leaf straps; 6 grid vias on bank32/VDDL | `route.log` |
| LVS (Magic extraction + netgen vs `write_verilog -include_pwr_gnd`) | Circuits match uniquely (214 devices) | `lvs.log` |
| Magic drc(full), merged `6_final.gds` | 0 | `drc.log` |
| kit KLayout deck (feol, beol, offgrid) | 0 | `drc.log` |

Static timing (OpenSTA, routed netlist + SPEF of each corner's parasitic
corner; tt = kit tt_025C_1v80 + our tt_025C_1v80_lv0v30, SPEF nom;
ss = kit ss_100C_1v60, the kit has no ss 25 C hd Liberty, + our
ss_025C_1v60_lv0v27, SPEF max; the input transition 1000 ns and the derates
0.95 / 1.05 as OpenSTA held them, `build/block/sta/in_use.sdc`). A->X per
shifter on its worst path, from `sta.log`:

| corner | wcm A->X | rwcm A->X | iso A->X | bank32 worst A->X | worst path (slack) |
|---|---|---|---|---|---|
| tt | 6.544 us | 4.129 us | 4.754 us | 4.124 us (X[23]) | a_l[0] -> par flop, slack 93.45 us |
| ss | 66.42 us | 36.61 us | 44.43 us | 36.50 us (X[3]) | a_l[0] -> par flop, slack 33.56 us |

Design rules over both corners (`sta.log`): 35 max-slew violations, 0
max-capacitance, 0 max-fanout. `build/block/sta/drv.rpt` lists the max-slew
ones: slews 52.72 to 74.24 ns against a limit of 1.50 ns (the kit
Liberty's max_transition); the largest are the inputs of the buffers the
resizer put on the shifters' outputs, which carry the shifters' X edges (tens
of ns). The figure stands on `spec/unmet.yaml` (block_max_slew_violations)
until it is met.

Bank area (`lef/sky130_ulvls__bank32.lef` and the bank32 GDS; the kit cell from
the kit's hd LEF): bank32 is 6.900 x 174.080 um = 1201.2 um^2 =
**37.5 um^2 per bit**; 32 x kit `lpflow_lsbuf_lh_isowell_4` (7.36 x 5.44 =
40.0 um^2) = 1281.2 um^2, so the bank is 0.94 x the kit's area per bit.

## Two sign-off traps (closed)
- The leaf LEF once listed li1 in the signal pins (Magic's `lef write` without
  `-hide` puts every connected shape in the PORT). The router then dropped its
  own mcons onto those li1 shapes beside the cells' mcons: KLayout ct.1/ct.2
  and Magic mcon.2 errors. `scripts/lef_assemble.py` now keeps pins on met1
  and above and moves their li1 into OBS.
- ORFS merges the final GDS from its platform's copy of the hd cells, which is
  older than the kit's under `$PDK_ROOT` (several cells differ in poly/npc; its
  `clkdlybuf4s18_1` fails Magic licon.8a once the resizer picks it).
  `run_flow.sh` passes `GDS_FILES` with the kit's GDS.

## DRC of the merged GDS (closed)
The first runs failed Magic drc(full) and the kit deck: the shifters'
top-rail mcons were off the site pitch and clashed with the rail mcons of kit
cells sharing that VGND rail. The shifters now carry full li rails with mcons
on the kit's pitch under both VGND rails (the drc stage's abutment array
checks cells stacked above and below with offsets), the library-fill guard
band around the leaf row is gone (it cut kit rows into pieces that tapcell
left too far from a tap: Magic LU.3), and the merged GDS is now clean in
both (Results above). The error counts of those
earlier runs are in the history of this file (commit ab6602a and before).
