# sky130_ulvls — ultra-low-voltage up-shifters for SKY130

```
make          # build the library from source (layouts, netlists, LEF) into build/
make test     # run every check; ends with "N passed, M failed"
```

Both need `PDK_ROOT` pointing at the directory holding `sky130A`, and the tools
of the chip machine on PATH: Magic, netgen, KLayout (+ its Python module
`klayout`), xschem, ngspice, bc. `make -jN` builds in parallel; `make test` uses
all cores (`JOBS=2 make test` to restrict).

## Layout of the repository
| path | what |
|---|---|
| `tech/tech.tcl` | every tech number: site, rails, wells, VDDL strap, implant hints, rule values, corners |
| `cells/<cell>/` | one folder per cell: `<cell>.sch` (xschem, the source of truth), `<cell>.tcl` (Magic Tcl drawing the layout), benches `<cell>_*.spice` |
| `scripts/magic/` | shared Magic Tcl: the cell frame (`ulvls.tcl`), placement (`place.tcl`), extraction, LEF, batch runner |
| `scripts/checks/` | one script per check: `drc.sh` (Magic drc(full) + `drc_klayout.sh`), `lvs.sh`, `lef_check.py`, `dc.py`, `xor_kit.py` |
| `scripts/sim/spice.py` | fills a bench template for a corner and runs ngspice |
| `lef/sky130_ulvls.lef` | committed library LEF (site + macros); `make lef-update` rewrites it from the layouts |
| `build/` | everything generated (GDS, .mag, .ext, netlists, logs); never committed |

## Cells
| cell | function | size (um) | sites |
|---|---|---|---|
| `sky130_ulvls__lsbuf_wcm_1` | Wilson current-mirror up-shifter (paper Fig. 2) | 6.44 x 5.44 | 14 |
| `sky130_ulvls__lsbuf_rwcm_1` | revised Wilson shifter: input-controlled diode chain, NMOS feedback M7 from node D (paper Fig. 8) | 6.44 x 5.44 | 14 |
| `sky130_ulvls__lsbuf_rwcm_iso_1` | revised shifter with isolation: SLEEP = 1 clamps X to 0 whatever A and VDDL do | 7.36 x 5.44 | 16 |
| `sky130_ulvls__tie_1` | tie-high/low (HI, LO), cross-coupled devices, VDDH domain | 1.38 x 5.44 | 3 |
| `sky130_ulvls__tap_1` | well tap (nwell to VPWR, pwells to VGND) | 0.46 x 5.44 | 1 |
| `sky130_ulvls__fill_1/_2/_4` | fillers | 0.46/0.92/1.84 x 5.44 | 1/2/4 |

Paper node names A, B, C, D are nets `NA`, `NB`, `NC`, `ND` (the pin A is the
input); devices keep the paper's names M1..M9 in the schematics.
The kit comparison is `reports/compare_kit.md` (`python3 scripts/report_compare_kit.py`).

## Conventions
- Cells are double height (5.44 um = two 2.72 um rows) on the library's own
  site `sky130_ulvls_dbl` (0.46 x 5.44, CLASS CORE, SYMMETRY Y). VGND on met1 on
  both outer rails, VPWR (VDDH) on the middle rail, VDDL on its own met2 strap
  (y 3.40..3.74 um) across the full width of every cell, never on a row rail.
- Pins: A, X, SLEEP, HI, LO on met1; supplies VDDL, VPWR, VGND; wells VPB
  (VDDH nwell), VNB (pwell). One PORT per pin in the LEF.
- Corners carry both supplies: `tt_025C_1v80_lv0v30`, `ss_025C_1v60_lv0v27`.

## Checks (`make test`)
Tools used where the issues name others: Icarus Verilog (`iverilog`) runs the Verilog models.

| stage | what it proves |
|---|---|
| build | every cell rebuilt from its Tcl and its schematic |
| drc | Magic drc(full) = 0 on each cell in a tap\|cell\|tap row and on an abutment array (every cell next to every other and to kit `fill_1`/`inv_1`, second double row MX-flipped, taps every ~12 um); the kit KLayout deck with feol, beol, offgrid = 0 items on the same layouts |
| lvs | netgen with the kit setup: "Circuits match uniquely", no property or pin errors; device-less cells: no devices and equal port sets; each shifter's feedback-cut mutant must fail |
| lef | regenerated LEF equals `lef/sky130_ulvls.lef`; every pin rect lies on a layout shape of its layer carrying its net's label; OpenROAD places 8 copies of every leaf cell among kit inv_1 from random starts: check_placement passes and every leaf cell sits on an even row (VGND bottom rail), which a cell declared with the single-height site would not |
| dc | on the R+C extracted netlist at both corners: tie HI/LO within 1 mV of the rails (4 x inv_1 load); tap/fill have no device and no supply draws current with every port at a different voltage |
| tran | shifters, on the R+C extracted netlist at both corners, load 4 x inv_1, 1 us input slew: full swing (1 %), no standing drop at node A (VDDH - V(NA) <= 18 mV), tpLH/tpHL and static-current bounds (`cells/<cell>/<cell>_tran.limits`); the feedback-cut mutant (`ULVLS_MUTANT=fbcut`, built from the same Tcl) must break a bound at each corner. The Wilson cell's drop is printed as a KNOWN VIOLATION: the topology cannot meet 18 mV (see below). Also every extracted shifter against its Verilog model (`verilog/sky130_ulvls.v`) on a vector walk covering every input combination and edge, and the isolation bench of the iso cell (`<cell>_iso.spice`) |
| xor | KLayout XOR of diff, poly, met1 against every sky130_fd_sc_hd cell (4 orientations): no equal cell |
