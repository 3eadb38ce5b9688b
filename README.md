# sky130_ulvls — ultra-low-voltage up-shifters for SKY130

```
make          # build the library, tiles and macro from source (layouts, netlists, LEF, Liberty) into build/
make test     # run every check; ends with "N passed, M failed"
```

Both need `PDK_ROOT` pointing at the directory holding `sky130A`, and the tools
of the chip machine on PATH: Magic, netgen, KLayout (+ its Python module
`klayout`), xschem, ngspice, OpenROAD/OpenSTA (`openroad`, `sta`), Icarus
Verilog, bc; the `block` stage also needs OpenROAD-flow-scripts at `$FLOW_HOME`.
Without a kit both commands stop with one line and write nothing.
`make -jN` builds in parallel; `make test` uses all cores (`JOBS=2 make test`
to restrict). `.ci/run` runs `.ci/install` (checks every tool and module the
build and the checks use, installs what Debian or PyPI serves, names the EDA
tool that is missing) and then exactly `make test`.
`make release` writes a versioned archive of every view (LEF, Liberty of
every corner, Verilog, GDS, SPICE netlists, README, reports, spec) into
build/release/, and refuses with one line while `spec/unmet.yaml` lists a
figure not yet met or a promised item not built (it does today: the 3.3 V
family, the fourth shifter, the PVT stage, the kit's corners, ...). Every
`make test` ends by printing that list, figures and items together, with the
values the run measured.
One cell or one corner: `make cell CELL=sky130_ulvls__tie_1`,
`make corner CORNER=ss_025C_1v60_lv0v27` (an unknown name: one line, nothing written).

## Layout of the repository
| path | what |
|---|---|
| `spec/sky130_ulvls.yaml` | the specification, each value once: corners (with their parasitic corner and the kit Liberty they pair with), bench conditions, the characterisation grid, every limit (check, metric, operator, value, unit, cells, corners, kind) and tolerance, the steps of just-past cases, the block constraints (the SDC is generated from them), the CI budget. Read through `scripts/spec.py` by Python, make, shell and Tcl |
| `spec/unmet.yaml` | the one list of what the library has not met yet: figures (`unmet:`: figure, target, value measured, the check that will assert it) and promised items not built (`unbuilt:`: the id of an item of the spec's `promises:`, what, the check that will assert it); printed by every `make test` (`scripts/unmet.py`), blocks `make release`; a row leaves only when a check asserts the figure or the item is built and checked (stage promises fails on a stale row) |
| `tech/tech.tcl` | every tech number: site, rails, wells, VDDL strap, implant hints, rule values, the tap-right placement rule |
| `cells/<cell>/` | one folder per cell: `<cell>.sch` (xschem, the source of truth), `<cell>.tcl` (Magic Tcl drawing the layout), benches `<cell>_*.spice`, DESIGN.md |
| `cells/sky130_ulvls__bank8/`, `cells/sky130_ulvls__bank32/` | the 8-bit tile and 32-bit macro: assembly Tcl, schematics from the leaf symbols, bench, DESIGN.md |
| `blocks/ulvls_demo/` | the OpenROAD (ORFS, sky130hd) block that routes bank32 and every leaf cell |
| `mk/NN_<stage>.mk` | make fragments of the later stages (lib, bank, block, mutate, spec, nokit), included by the Makefile |
| `scripts/magic/` | shared Magic Tcl: the cell frame (`ulvls.tcl`), placement (`place.tcl`), extraction, LEF, batch runner |
| `scripts/checks/` | one script per check (DRC, LVS, LEF, DC, transient, VDDL margin, Liberty, bank tiles, block sign-off, spec in use, nokit) |
| `scripts/kit.py` | the kit's device models as every ngspice deck loads them: each `.lib` section of the kit's model library with its continuous models only (`kit:` in the spec), written to `build/kit/`; `scripts/checks/kit_models.py` proves it solves every cell as the whole library does |
| `scripts/sim/` | `spice.py` (bench template filler + ngspice runner), `kitbench.py` (benches of the kit comparison, shared with `scripts/checks/vmin.py`), `sch_bench.py <cell> [quick]` (schematic-level design bench of a shifter: bounds from the spec, feedback-cut mutants in `cells/<cell>/<cell>_sch_bench.conf`) |
| `scripts/char/` | Liberty characterisation (ngspice on the R+C netlists) and assembly; the bank macros characterised on their own R+C netlists (`bank_char.py`, one part per slew) and their Liberty (`bank_lib.py`) |
| `scripts/bench/` | the independent bench: its own Liberty reader (`libread.py`) and ngspice runner (`ngs.py`), the leaf Liberty bench and its damaged copies (`lib_bench.py`, `lib_damage.py`), the bank bench, the report checks |
| `scripts/mutate/` | damaged copies generated from the real sources, and the check that each is caught |
| `lef/`, `liberty/`, `verilog/` | committed views: library and tile/macro LEF, Liberty at both corners, Verilog models (functional + `USE_POWER_PINS`) |
| `reports/` | `compare_kit.md` (against the kit's isowell_4), `liberty.md`, `block.md` |
| `build/` | everything generated (GDS, .mag, .ext, netlists, characterisation, routed block); never committed |

## Cells
| cell | function | size (um) | sites |
|---|---|---|---|
| `sky130_ulvls__lsbuf_wcm_1` | Wilson current-mirror up-shifter (paper Fig. 2) | 6.90 x 5.44 | 15 |
| `sky130_ulvls__lsbuf_rwcm_1` | revised Wilson shifter: input-controlled diode chain, NMOS feedback M7 from node D (paper Fig. 8) | 6.44 x 5.44 | 14 |
| `sky130_ulvls__lsbuf_rwcm_iso_1` | revised shifter with isolation: SLEEP = 1 clamps X to 0 whatever A and VDDL do | 7.36 x 5.44 | 16 |
| `sky130_ulvls__tie_1` | tie-high/low (HI, LO), cross-coupled devices, VDDH domain | 1.38 x 5.44 | 3 |
| `sky130_ulvls__tap_1` | well tap (nwell to VPWR, pwells to VGND) | 0.46 x 5.44 | 1 |
| `sky130_ulvls__fill_1/_2/_4` | fillers | 0.46/0.92/1.84 x 5.44 | 1/2/4 |
| `sky130_ulvls__bank8` | 8 x lsbuf_rwcm_1 (+ tap each), A[7:0] left, X[7:0] right on met3; `ULVLS_BANK_SHIFTER=iso` gives `bank8_iso` with SLEEP | 6.90 x 43.52 (iso 7.82) | macro |
| `sky130_ulvls__bank32` | 4 x bank8; A[31:0]/X[31:0] on sky130hd met3 tracks at the edges, met4 VGND/VPWR/VDDL stripes | 6.90 x 174.08 (37.5 um^2/bit) | macro |

Paper node names A, B, C, D are nets `NA`, `NB`, `NC`, `ND` (the pin A is the
input); devices keep the paper's names M1..M9 in the schematics.
The kit comparison is `reports/compare_kit.md` (`python3 scripts/report_compare_kit.py`),
the characterised figures `reports/liberty.md`, the routed block `reports/block.md`.

## Conventions
- Cells are double height (5.44 um = two 2.72 um rows) on the library's own
  site `sky130_ulvls_dbl` (0.46 x 5.44, CLASS CORE, SYMMETRY Y). VGND on met1 on
  both outer rails (with li1 rails and mcons on the site pitch, so cells above
  and below merge with them), VPWR (VDDH) on the middle rail, VDDL on its own
  met2 strap (y 3.40..3.74 um) across the full width of every cell, never on a
  row rail.
- **Placement rule: a `tap_1` abuts the right edge of every shifter.** The
  shifters' VDDH nwell cannot reach their left edge (the VDDL island keeps the
  1.27 um nwell spacing from it), so it is biased only through the tap on its
  right. The tiles and the demo block place them so, and the DRC abutment array
  checks that arrangement (`NEEDS_TAP_RIGHT` in `tech/tech.tcl`). A placer
  that does not know the rule must get the shifter and its tap as one unit
  (as the tiles do).
- Implants at the cell edges follow the kit's hd cells: NSDM to 1.015 um and
  PSDM from 1.355 um (mirrored in the top row), so the kit's tap cells
  (ntap NSDM from 1.395, ptap PSDM to 0.975) meet them at exactly nsdm.1 /
  psdm.1. LVTN, which no kit hd cell has, stays 0.19 um (half of lvtn.2)
  from a cell's top and bottom edges: two of our cells, abutted or mirrored,
  keep 0.38 between their LVTN (`tech/tech.tcl`).
- Pins: A, X, SLEEP, HI, LO on met1; supplies VDDL, VPWR, VGND; wells VPB
  (VDDH nwell), VNB (pwell). One PORT per pin in the LEF.
- Corners carry both supplies: `tt_025C_1v80_lv0v30`, `ss_025C_1v60_lv0v27`
  (the list, with temperatures, supplies and parasitic corners, is in the spec;
  adding a corner is one line there).

## Checks (`make test`)
Stages run in this order, each parallel inside (right after the build, the
long simulations of the later stages run together in one pool, longest first,
`mk/98_sims.mk`: the compare_kit bench, the bank bench, the function
simulations, the leaf bench, case c-4, the tran stage's and bank8's
transients; one ngspice per job, never more than the jobs; each stage then
finds its simulations made);
the wall time of each is printed, then the list of figures not yet met and promised items not built
(`spec/unmet.yaml`) with the
values this run measured, and the run ends with "N passed, M failed" (every
row of the gate table is a test). Measured on a clean clone with an empty
HOME, restricted to 2 cores (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`),
at 1d7d4b1: 32.1 min in all, 1092 passed, 0 failed (build 811 s, simulation pool 569 s; drc 42, lvs 21, lef 3, dc 4, tran 3, xor 3, lib 15, bank 17, block 116, mutate 107, spec 5, nokit 3, gates 26, release 7, bench 9, bankbench 63, reports 68, cases 35, promises 4),
within the CI budget (`ci:` in the spec: 60 min on 2 cores). Two causes of the
time were mended (issue 43), neither changing a result: the committed
Liberty files came out byte for byte the same and the reports' figures unchanged.
(1) Every ngspice run loaded the kit's whole model library, whose legacy
discrete models (RF FETs, vpp capacitors, SONOS, SRAM cells) no netlist of the
library uses: 6.5 s of parsing per run (0.13 s for the continuous models
alone), over 300 runs in `make test`. The decks now load each corner's section
with its continuous models only (`scripts/kit.py`, `kit:` in the spec), and
`scripts/checks/kit_models.py` (tran stage) proves on every cell with devices
that it gives the whole library's operating point and AC solution to 16
digits at both corners. With that alone (15062fd): 51.3 min, 1092 passed, 0
failed (build 1640 s, pool 804 s; before it, 53.2 and 60.8 min on two days).
(2) The bank decks stored every node of the macro at every time point
(bank32: 5,700 nodes); they keep only what they measure now (`.save`), which
halved the bank characterisation (bank32 1026 against 1960 CPU-s on 8 busy
cores) and shortened the bank bench. The machine's speed varies from day to
day by 10-30 %; the wall time is reported and never asserted.
Tools used where the issues name others: Icarus Verilog (`iverilog`) runs the Verilog models.

| stage | what it proves |
|---|---|
| build | every cell, tile and the macro rebuilt from Tcl and schematic; Liberty characterised |
| drc | every arrangement is built from the cells' own GDS, the files `make` delivers and the block's GDS merge instantiates (`scripts/checks/arrange_gds.py`: each cell placed by its LEF SIZE box, flattened, nothing re-generated), then checked by the kit KLayout deck (feol, beol, offgrid) and by Magic drc(full) on the same GDS read back: 0 items from each. Arrangements (`scripts/checks/drc_arrangements.py`): each cell between two `tap_1` in four stacked double rows R0, MX, R0, R0 (top to top, bottom to bottom, top to bottom); an abutment array where every cell meets every other and the kit cells of `DRC_KIT_NEIGHBOURS` in `tech/tech.tcl` (`fill_1`, `inv_1`, `decap_3` and the tap cells `tapvpwrvgnd_1`, `tap_1`, `tap_2`; not `tapvgnd_1` / `tapvgnd2_1`, whose lone 0.067 um2 met1 pad fails met1.6 by itself, their implants and wells being `tap_1`'s) on both sides, each shifter with its tap on the right, in four double rows R0, MX, R0, R0 starting 0, 2, 1 and 3 sites in, so every vertical abutment is met between different cells at several offsets. An empty layout is refused (the check once counted an empty cell). A Magic-assembled row streamed out by Magic would hide what the mask gets: Magic's GDS output grows and bridges implants across the gaps between neighbours |
| lvs | netgen with the kit setup: "Circuits match uniquely", no property or pin errors; device-less cells: no devices and equal port sets; and the two netlists' `.subckt` port lists in the same order (`scripts/checks/lvs_ports.py`: netgen pairs pins by name and never compares the order, which every user of a shipped SPICE netlist connects by); each shifter's feedback-cut mutant must fail. Damaged copies of every cell's two netlists of the day (`scripts/checks/lvs_damage.py`): the first two ports exchanged on the schematic's and on the layout's `.subckt` line, VPWR and VGND exchanged, and for the first device of every model W and L scaled just past the kit setup's tolerance (read from `sky130A_setup.tcl`: 1 % for the MOSFETs, past by the spec's tolerance step) must each fail LVS; the same just inside, and the unedited pair, must pass. The tiles and the macro list their bus pins MSB first, as their schematics |
| lef | regenerated LEF equals `lef/sky130_ulvls.lef`; every pin rect is drawn in the layout and every pin has a met1-or-above shape (its well, for VPB/VNB) carrying its net's label; every signal pin has `ANTENNAGATEAREA` exactly when the layout connects gate area to it and `ANTENNADIFFAREA` exactly when it connects diffusion, each within 0.001 um^2 of the area in the Magic-extracted netlist (`scripts/checks/lef_antenna.py`: W x L of the devices it gates, ad/as of those it drains; OpenROAD's antenna checks read a macro pin's areas from these lines only), and copies with one area line deleted, doubled, halved or added must each fail; OpenROAD places leaf cells among kit cells: check_placement passes and every leaf cell is on an even row |
| dc | on the R+C netlist at both corners: tie HI/LO within 1 mV of the rails; tap/fill have no device and draw no current |
| tran | shifters on the R+C netlist at both corners, load 4 x inv_1, 1 us input slew: full swing, no standing drop at node A (<= 18 mV), delay and static-current bounds (check `tran` in the spec); feedback-cut mutants must break a bound; every shifter against its Verilog model on every input combination and edge; the iso cell's isolation bench; full swing at VDDL 0.20 V (`scripts/checks/vmin.py`); the kit's models as the decks load them (`scripts/kit.py`) give every cell with devices (and the kit's inv_1) the operating point and AC solution of the kit's whole model library to 16 digits at both corners (`scripts/checks/kit_models.py`), and two damaged copies of them (another corner's FET parameters, the FET models left out) must fail |
| xor | KLayout XOR of diff, poly, met1 against every sky130_fd_sc_hd cell: no equal cell |
| lib | OpenSTA reads both Liberty files with the kit's without a warning about ours and lists every pg pin (and rejects a copy with a bad `level_shifter_type`); committed LEF/Liberty equal the regenerated ones; one interior arc per shifter re-simulated within 10 % of the table at both corners; characterisation incremental; no negative leakage in any shipped Liberty (`scripts/checks/lib_leakage.py`; a copy with one value negated must fail) |
| bank | bank8, bank8_iso, bank32: Magic drc(full) and kit deck 0, LVS against the tile schematics, LEF equal and pins on their shapes, LEF antenna areas as the lef stage's, pins on sky130hd met3 tracks, OpenROAD routes all 64 bus pins from outside, Verilog models, ngspice on the extracted bank8: all 8 bits full swing; the bank Liberty (each macro characterised on its own R+C netlist) equal to the regenerated one, read by OpenSTA without a warning, every bit's arc at the delay of the table the Liberty gives it, no cross-bit arc |
| block | `blocks/ulvls_demo` through ORFS (sky130hd, 2 cores) with the SDC generated from the spec: 0 router and antenna violations, check_placement, double rows, VDDL only through the grid (met2 straps, never a rail); Magic drc(full) and kit deck on the merged GDS (merged with the kit's hd GDS from `$PDK_ROOT`, not ORFS's older copy); Magic + netgen LVS against the power-pin netlist; OpenRCX parasitics per parasitic corner of the spec (kit OpenRCX decks) and OpenSTA A->X at every spec corner with its kit Liberty and its parasitic corner, derates from the SDC |
| mutate | damaged copies generated from the sources (spacing cut on every cell; width and enclosure cut, and all four edits at the rule, on lsbuf_rwcm_1; lone contact removed, inputs swapped, feedback cut, LEF pin moved, Liberty delay halved): each must be caught by its check (table in `build/results/mutate/`); a damage in a cell's delivered GDS alone (a met1 square one grid step inside met1.2 of the VGND rail, `scripts/mutate/gds_damage.py`, every leaf cell) must fail the drc stage, and the same square at the rule must pass it; XOR of tiles and macro against the kit |
| spec | what is in use equals the spec (`scripts/checks/spec_use.py`): every committed Liberty (name, nom_voltage, nom_temperature, operating_conditions, each voltage_map, default_max_transition, pin max_transition / max_capacitance, voltage ranges) and the set of Liberty corners; the corners the characteriser ran and the model, temperature and supplies of every deck it ran; the generated SDC and the flow's `6_final.sdc` as OpenSTA reads them back (clock, input/output delay, input transition, load, derates); what the block STA read (kit Liberty and parasitic corner per library corner, derates) and the OpenRCX deck of each parasitic corner. Damaged copies must each fail: clock period +1 unit, VDDL voltage_map +10 mV, a derate +0.01, a corner's temperature +1 C (Liberty, and a characterisation deck), the parasitic corners of two library corners swapped |
| nokit | `make` and `make test` with PDK_ROOT unset, pointing at an empty folder, and at a folder holding a kit named `nokit`; `make cell` with an unknown cell, `make corner` with an unknown corner: each in a fresh copy of the sources, one line naming the problem, a non-zero exit, nothing under build/ |
| gates | every gate one step past its limit must fail and one step inside must pass (`scripts/checks/gate_table.py`, steps by kind in the spec): every limit row of the spec for every check, cell and corner it names, through the comparison the Python checks call and the gate command of the shell and Tcl checks (upper and lower bounds on their side, tolerances on both, a count of 1 must fail); netgen reports damaged four ways through `lvs_verdict.py`; LEF and Liberty with one character or one last digit changed through `lib_equal.py`; the physical cases of the mutate stage (met1/poly spacing, met1 width, mcon enclosure one grid step past the rule caught by Magic and by the kit deck, the same edits at the rule passing both). One table (gate, kind, side, value fed, limit, expected, got); every row is a test. Every worst, least or greatest value that a script judges, reports or writes to Liberty is fed unequal inputs in every order (`scripts/checks/extremes.py`): the block's worst A->X and bank32's worst bit (`scripts/checks/block_pick.tcl`, what `block_sta.tcl` prints to `sta.log` and `reports/block.md` quotes), the bank Liberty's spread between characterised bits (pairwise, zero-safe) and nearest bit, every max_transition / max_capacitance / default_max_transition (leaf and bank writers fed their real char data with the grid reversed; the spec refuses a grid that does not increase), the bank's input capacitance over the fastest ramp, input/output_voltage_range, leakage's round-off bound, the minimum VDDL sweep of `reports/compare_kit.md` (`kitbench.Bench.sweep`) and the kit's phase there, the largest X transition of the unmet list, the report checks' significant digits and violating-slew range; then each flip of `tests/cases/extremes/flips.txt` (min for max, a position for the extreme, a narrower candidate set) applied alone to a copy of `scripts/` and `spec/` must make those cases fail. Not covered: the path OpenSTA reports first (`find_timing_paths`, its own ordering), and worst-error lines that only go to a log (`lib_bench`, `bank_bench`, `bank_tran`, `dc`) |
| bench | the independent bench (`scripts/bench/`: its own Liberty reader, decks, stimulus and measurement, no code of the characteriser) re-simulates every shifter at every characterised corner on its R+C netlist: every table of every arc (delay, transition, internal energy) at three points (smallest, centre, largest slew and load), the leakage of every `when` state (DC operating point), the input pin capacitances, the timing sense, max_capacitance / max_transition (full swing and one X edge per input edge there), input_voltage_range (converts cleanly at both ends); against the committed Liberty within the spec's bench_* tolerances. Every `function` and `power_down_function` of every shipped Liberty file (leaf and bank, both corners) against the cell simulated on its R+C netlist at the file's corner (`scripts/bench/lib_function.py`; pins and directions from the schematic): every output of the cell must be in the Liberty with a `function` and, the cell having pg pins, a `power_down_function` (an output with nothing to judge fails), and a bit's own pin group inside a bus is judged as OpenSTA reads it (it overrides the bus's attribute for that bit); the function at every input vector, read by the spec's logic levels: a bus bit by bit, under patterns that give any two of its bits unequal values in both orders (a constant-weight code: each bit is 1 on its own set of K // 2 of K vectors, so two bits are each 1 where the other is 0; 5 vectors for 8 bits, 7 for 32; the check fails on a simulation whose vectors do not tell every two bits apart), so a crossing, copy, AND or OR of any two bits is seen; power_down_function must name the output's own supply and ground, and VDDL exactly when the output is not held with VDDL off (DC operating points with VDDL and A at 0 V and floating): the isolation cells' X is held at 0 by SLEEP whatever VDDL does, so theirs is `(!VPWR+VGND)`, as the kit's isolation cells; the tie cell's HI and LO, which read no VDDL, have `(!VPWR+VGND)` too. The multi-voltage attributes of every shipped Liberty file (`scripts/bench/lib_mv.py`) against the cell: each pin's `related_power_pin` / `related_ground_pin` is the supply and ground its devices reach in the schematic (an input: the rails of the pfets / nfets it gates; an output: of its pull-up / pull-down), `input_signal_level` and `level_shifter_data_pin` exactly on the inputs whose domain is not the outputs', `is_level_shifter` and `level_shifter_type` (LH: every such input's voltage_map below the outputs'), and `is_isolation_cell`, `isolation_cell_enable_pin`, `isolation_cell_data_pin` exactly as the simulated truth table shows (an input that at one value clamps every output to one constant, VDDL on and off, the outputs following the data inputs otherwise); every attribute of every cell changed, deleted, added where the cell makes no such claim, or overridden on one bit of a bus, each in a copy that must fail. Ten damaged Liberty copies (cell_rise/fall, transitions, powers, two leakage states swapped; timing_sense flipped; a table x2 and x0.5; index_1/index_2 swapped; max_capacitance = smallest load; input_voltage_range widened 10 %) must each fail |
| bankbench | ngspice on each extracted macro (bank8 and bank8_iso bits 0 and 4, bank32 bits 16 and 20: not the characteriser's bits; three table points; the SLEEP arc of bank8_iso too) against every A[i] -> X[i] (and SLEEP -> X[i]) arc of that macro in the bank Liberty (a copy with one arc doubled must fail); `reports/liberty.md` remade by its command and equal to the committed one (`report_inputs.py`); every figure of `reports/liberty.md` and `reports/block.md` against its source (the Liberty and the bench, the block flow's logs and STA reports, LEF/GDS), a copy of each with one figure doubled must fail |
| reports | `reports/compare_kit.md` is what its command writes at this checkout: it records the sha256 of every input of its `reports:` entry in the spec (our R+C netlists, the kit netlist, LEF, spec, unmet list, generator scripts), and `scripts/checks/report_inputs.py` fails when one differs from this checkout's, naming the command (a copy with one recorded digest changed must fail; the simulations are deterministic: the extraction sorts its capacitances); every figure of `reports/compare_kit.md` (delays, FO4, energies, leakage per state, the kit cell's figures, minimum VDDL: full swing there and none 10 mV below) re-simulated by the independent bench (`scripts/bench/kit_compare.py`, no code of the report's generator) within the spec's bench_report tolerance, areas re-read from the layouts; a copy with one figure doubled must fail |
| release | `make release` refuses now (one line naming `spec/unmet.yaml`, no archive); a copy of the repository with an empty list builds the archive and it holds every view of every shipped cell (`scripts/release.py check`) |
| cases | the cases handed over with the issues (`tests/fixtures/cases/`, copies of `../shared/cases/`; `cases/sync` fails when one there is missing or differs here), each with its expected verdicts: c-1 (arrangements of leaf and kit cells from the cells' own GDS: kit deck and Magic 0, `scripts/checks/case_abutment.py`); c-2 (lsbuf_rwcm_1's two netlists of the day damaged line by line: ports exchanged, W and L just past and inside the tolerance, through the lvs stage's check, `scripts/checks/lvs_damage.py --case`); c-3 (copies of the shipped Liberty files with one function or power_down_function replaced, and every shipped file unedited, through `scripts/bench/lib_function.py case`); c-4 (bank8_iso and bank32 R+C netlists with two bits crossed, simulated, the bank Liberty's function checked on them, `lib_function.py crossings`); c-5 (copies of the shipped Liberty files with a function or power_down_function deleted, or given per bit inside a bus, and every shipped file unedited, `lib_function.py case`) |
| promises | everything the spec promises (`promises:`: each cell with its views at its corners, each bank, block, check stage, kit corner, tool and datasheet, an id each, with the files and results that assert it) is built and checked in this run (files built, results passed, each stage in make's STAGES with its verdict ok in `build/results/stages/`) or has its row on `spec/unmet.yaml` (`unbuilt:`); a row for an item built and checked (stale) or for an id not promised fails (`scripts/checks/promises.py`, one line per item). Runs last. Damaged copies must each fail: the spec promising one more cell with no row, the list without one row, with a row for a built item, with a row for an id not promised |

## Tool notes
- Leaf LEFs are written with `lef write` without `-hide` (detailed
  obstructions, as the kit's LEFs): under `-hide` Magic 8.3.629 reads an
  uninitialised rectangle on cells whose met2 is all pin (valgrind) and
  segfaulted at random in CI.
- Implant hints (MASKHINTS) are written into the saved .mag as text and the
  cell is read back before its GDS is written (`ulvls::finish`): Magic
  8.3.629's `property MASKHINTS_* <value>` reads uninitialised memory and had
  dropped the top NSDM band from the tie and fill GDS.
- Magic writes a cell's coupling `cap` lines in an order that changes from run
  to run, and ext2sim / extresist / ext2spice sum in file order: two clean
  clones of one commit gave an R+C netlist one last digit apart, and a
  Liberty value one 4th digit apart. `scripts/magic/extract.tcl` sorts them
  before the netlists are written.
- Every ngspice run gets a `.spiceinit` with the kit's spinit plus
  `set num_threads=1` (`scripts/sim/spice.py`): ngspice sets its BSIM4
  OpenMP thread count itself (OMP_NUM_THREADS is not read), and two spinning
  threads per run under `make -j` made an 18 s transient take 270 s.

## Known limits (not waived: printed or failing)
- `lsbuf_wcm_1` settles on leakage currents: once M5 has cut the source
  current, node A climbs the last tens of mV on pA into fF, within 18 mV of
  VDDH after ~40 us (tt) / ~300 us (ss). Its tran check therefore runs
  150 us / 500 us phases (its `_tran.limits`), and its Liberty leakage is the
  DC operating point (equal to the settled transient). X itself is at full
  swing after tpLH (1.65 us tt).
- The full minimum-VDDL sweep (10 mV steps: lsbuf_rwcm_1 and lsbuf_rwcm_iso_1
  0.09 V pass, 0.08 V fail; lsbuf_wcm_1 0.13 V passes, 0.12 V fails) costs
  about 30 CPU-minutes per cell, so `make test` asserts the margin at 0.20 V,
  `scripts/report_compare_kit.py` runs the sweep and stage reports re-checks
  its result (two runs per cell); the sweep itself is on `spec/unmet.yaml`.
