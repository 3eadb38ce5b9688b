# ulvls_demo: a routed block with the library and the bank32 macro

`make test-block` (stage `block`, fragment `mk/30_block.mk`) runs
`blocks/ulvls_demo` through OpenROAD-flow-scripts on sky130hd into
`build/block/` (ORFS `WORK_HOME`; nothing is written to `$FLOW_HOME`, nothing
routed is committed), then signs it off. `make block` runs the flow only;
`BLOCK_BANK=0` builds the leaf-cell-only variant (no macro).

## Design
- RTL `ulvls_demo.v`: 32-bit VDDL bus -> `sky130_ulvls__bank32` (hard macro) ->
  32 flops; 3 VDDL inputs -> `lsbuf_wcm_1`, `lsbuf_rwcm_1`, `lsbuf_rwcm_iso_1`
  (SLEEP held at 0 by `tie_1`) -> 3 flops; XOR-reduction of all 35 shifted bits
  into a parity flop. 1.8 V logic from the kit hd library.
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
  top rail as power where the single rows have ground) and put back after.
- Clock 100 us (10 kHz): at VDDL = 0.3 V a shifter takes microseconds.

## Results (run on the chip machine, NUM_CORES=2, `make -j2 test-block`)
| item | value |
|---|---|
| ORFS flow wall time | 67-112 s (router 5_2_route 23-40 s); varies with machine load |
| whole stage (flow + 4 checks) | 136 s (`make -j4 test-block`) |
| router violations (final) | 0; 5_route_drc.rpt empty |
| antenna violations | 0 (check_antennas on 6_final.odb) |
| check_placement | passes; 0 of 2603 instances unplaced |
| leaf cells | wcm, rwcm, iso, tie x1; tap_1 x4; fill_1, fill_2, fill_4 x1; all on even double rows, row orientation |
| supplies | VDD, VSS, VDDL: all shapes connected (check_power_grid); 11 VDDL via2 on the 11 leaf straps; 6 grid vias on bank32/VDDL |
| LVS (Magic extraction + netgen vs `write_verilog -include_pwr_gnd`) | Circuits match uniquely |
| Magic drc(full), merged 6_final.gds | 0 |
| kit KLayout deck (feol, beol, offgrid) | 0 |

Static timing (OpenSTA, routed netlist + SPEF; tt = kit tt_025C_1v80 + our
tt_025C_1v80_lv0v30; ss = kit ss_100C_1v60, the kit has no ss 25 C hd Liberty,
+ our ss_025C_1v60_lv0v27):

| corner | wcm A->X | rwcm A->X | iso A->X | bank32 worst A->X | worst path (slack) |
|---|---|---|---|---|---|
| tt | 5.741 us | 3.469 us | 4.077 us | 3.469 us (X[18]) | a_l[0] -> par flop, slack 94.25 us |
| ss | 62.92 us | 34.52 us | 41.98 us | 34.52 us (X[16]) | a_l[0] -> par flop, slack 37.06 us |

Bank area: bank32 is 6.900 x 174.080 um = 1201.2 um^2 = **37.5 um^2 per bit**;
32 x kit `lpflow_lsbuf_lh_isowell_4` (7.36 x 5.44 = 40.0 um^2) = 1281.3 um^2,
so the bank is 0.94 x the kit's area per bit.

## Two sign-off traps (closed)
- The leaf LEF once listed li1 in the signal pins (Magic's `lef write` without
  `-hide` puts every connected shape in the PORT). The router then dropped its
  own mcons onto those li1 shapes beside the cells' mcons: KLayout ct.1/ct.2
  x6, Magic mcon.2 x2. `scripts/lef_assemble.py` now keeps pins on met1 and
  above and moves their li1 into OBS.
- ORFS merges the final GDS from its platform's copy of the hd cells, which is
  older than the kit's under `$PDK_ROOT` (5 cells differ in poly/npc; its
  `clkdlybuf4s18_1` fails Magic licon.8a once the resizer picks it).
  `run_flow.sh` passes `GDS_FILES` with the kit's GDS.

## DRC of the merged GDS (closed)
The first runs failed (Magic 52, deck 50): the shifters' top-rail mcons were
off the site pitch and clashed with the rail mcons of kit cells sharing that
VGND rail. The shifters now carry full li rails with mcons on the kit's pitch
under both VGND rails (the drc stage's abutment array checks cells stacked
above and below with offsets), the library-fill guard band around the leaf
row is gone (it cut kit rows into pieces that tapcell left > 15 um from a tap:
Magic LU.3 x 16), and the merged GDS is 0 in Magic drc(full) and 0 in the kit
deck. Last run: flow 73 s, router 24 s (NUM_CORES=2), worst A->X tt 5.74 us
(wcm), 3.47 us (bank32); ss 62.9 us (wcm), 34.5 us (bank32).
