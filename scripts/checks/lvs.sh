#!/usr/bin/env bash
# netgen LVS of a Magic-extracted netlist against the xschem netlist, with the
# kit's setup file; the verdict (match uniquely, no mismatch, property or pin
# error: check lvs in the spec) by lvs_verdict.py, and the two .subckt lines'
# port orders (netgen pairs pins by name and never compares them; check
# lvs_ports, lvs_ports.py). Prints LVS <cell> match|FAIL <reason> lines; exit 1
# on any FAIL.
# usage: lvs.sh <cell> <layout.spice> <schematic.spice> <report-prefix>
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set (path holding sky130A)}"
cell=$1 lay=$2 sch=$3 out=$4
for f in "$lay" "$sch"; do [ -s "$f" ] || { echo "LVS $cell FAIL missing netlist $f"; exit 1; }; done
po=0; poline=$(python3 "$(dirname "$0")/lvs_ports.py" "$cell" "$lay" "$sch") || po=1
# Device-less cells (tap, fill): netgen does not compare empty cells, so check
# here that both sides have no devices and the same port set (a short between
# two supplies merges their ports in the extracted netlist).
ports() { awk -v c="$cell" 'toupper($1)==".SUBCKT" && $2==c {for(i=3;i<=NF;i++) print $i}' "$1" | sort | tr '\n' ' '; }
# (the order is lvs_ports.py's; here the sets)
ndev() { grep -cE '^[XxMm]' "$1" || true; }
if [ "$(ndev "$sch")" = 0 ]; then
    [ "$(ndev "$lay")" = 0 ] || { echo "LVS $cell FAIL layout has devices, schematic none"; exit 1; }
    [ "$(ports "$lay")" = "$(ports "$sch")" ] \
        || { echo "LVS $cell FAIL ports differ: layout [$(ports "$lay")] schematic [$(ports "$sch")]"; exit 1; }
    echo "LVS $cell match (0 devices, ports equal)"; echo "$poline"; exit $po
fi
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
netgen -batch lvs "$lay $cell" "$sch $cell" "$setup" "$out.txt" -json >"$out.log" 2>&1 || true
# the verdict against the spec's lvs limits (scripts/checks/lvs_verdict.py)
st=0; python3 "$(dirname "$0")/lvs_verdict.py" "$cell" "$out.txt" || st=1
echo "$poline"
[ $st -eq 0 ] && [ $po -eq 0 ]
