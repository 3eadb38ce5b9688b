#!/usr/bin/env bash
# Netlist one xschem schematic with the kit's xschemrc, in batch.
# usage: xschem_netlist.sh <cell.sch> <outdir> [lvs|sim] [library-dir]
#   lvs (default): the LVS flavour (top level as a .subckt, no ad/as/pd/ps);
#   sim: simulation flavour (junction geometry kept); library-dir is appended
#   to XSCHEM_LIBRARY_PATH (tiles that instantiate the leaf symbols).
# Writes <outdir>/<cell>.spice and <outdir>/xschem.log; exit 1 without a
# .subckt <cell> in the output. xschem creates $HOME/.xschem at start and fails
# when another xschem creates it at the same moment (make -j with an empty
# HOME), so every run gets its own HOME under <outdir>.
set -uo pipefail
sch=${1:?usage: xschem_netlist.sh <cell.sch> <outdir> [lvs|sim] [library-dir]}
out=${2:?usage: xschem_netlist.sh <cell.sch> <outdir> [lvs|sim] [library-dir]}
flavour=${3:-lvs} lib=${4:-}
: "${PDK_ROOT:?PDK_ROOT is not set (path holding sky130A)}"
rc=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
[ -f "$rc" ] || { echo "xschem: kit rc not found: $rc" >&2; exit 2; }
[ -f "$sch" ] || { echo "xschem: no schematic $sch" >&2; exit 2; }
cell=$(basename "$sch" .sch)
mkdir -p "$out/.home/.xschem"; out=$(cd "$out" && pwd)
tcl="set top_is_subckt 1"
case $flavour in
    lvs) tcl="$tcl; set lvs_netlist 1" ;;
    sim) ;;
    *) echo "xschem: unknown flavour '$flavour' (lvs|sim)" >&2; exit 2 ;;
esac
[ -z "$lib" ] || tcl="$tcl; append XSCHEM_LIBRARY_PATH :$(cd "$lib" && pwd)"
rm -f "$out/$cell.spice"
HOME=$out/.home xschem -n -s -q -x -r --rcfile "$rc" -o "$out" --tcl "$tcl" "$sch" >"$out/xschem.log" 2>&1
grep -qi "^.subckt $cell " "$out/$cell.spice" 2>/dev/null \
    || { echo "xschem: no .subckt $cell in $out/$cell.spice (log $out/xschem.log)" >&2; rm -f "$out/$cell.spice"; exit 1; }
