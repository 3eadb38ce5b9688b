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

## Conventions
- Cells are double height (5.44 um = two 2.72 um rows) on the library's own
  site `sky130_ulvls_dbl` (0.46 x 5.44, CLASS CORE, SYMMETRY Y). VGND on met1 on
  both outer rails, VPWR (VDDH) on the middle rail, VDDL on its own met2 strap
  (y 3.40..3.74 um) across the full width of every cell, never on a row rail.
- Pins: A, X, SLEEP, HI, LO on met1; supplies VDDL, VPWR, VGND; wells VPB
  (VDDH nwell), VNB (pwell). One PORT per pin in the LEF.
- Corners carry both supplies: `tt_025C_1v80_lv0v30`, `ss_025C_1v60_lv0v27`.

## Checks (`make test`)
| stage | what it proves |
|---|---|
| build | every cell rebuilt from its Tcl and its schematic |
| drc | Magic drc(full) = 0 on each cell in a tap\|cell\|tap row and on an abutment array (every cell next to every other and to kit `fill_1`/`inv_1`, second double row MX-flipped, taps every ~12 um); the kit KLayout deck with feol, beol, offgrid = 0 items on the same layouts |
| lvs | netgen with the kit setup: "Circuits match uniquely", no property or pin errors; device-less cells: no devices and equal port sets |
| lef | regenerated LEF equals `lef/sky130_ulvls.lef`; every pin rect lies on a layout shape of its layer carrying its net's label; OpenROAD places 8 copies of every leaf cell among kit inv_1 from random starts: check_placement passes and every leaf cell sits on an even row (VGND bottom rail), which a cell declared with the single-height site would not |
| dc | on the R+C extracted netlist at both corners: tie HI/LO within 1 mV of the rails (4 x inv_1 load); tap/fill have no device and no supply draws current with every port at a different voltage |
| xor | KLayout XOR of diff, poly, met1 against every sky130_fd_sc_hd cell (4 orientations): no equal cell |
