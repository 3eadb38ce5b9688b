#!/usr/bin/env bash
# netgen LVS of a Magic-extracted netlist against the xschem netlist, with the
# kit's setup file. Pass = "Circuits match uniquely", no property errors, no
# port/pin errors. Prints one line: LVS <cell> match|FAIL <reason>.
# usage: lvs.sh <cell> <layout.spice> <schematic.spice> <report-prefix>
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set (path holding sky130A)}"
cell=$1 lay=$2 sch=$3 out=$4
for f in "$lay" "$sch"; do [ -s "$f" ] || { echo "LVS $cell FAIL missing netlist $f"; exit 1; }; done
# Device-less cells (tap, fill): netgen does not compare empty cells, so check
# here that both sides have no devices and the same port set (a short between
# two supplies merges their ports in the extracted netlist).
ports() { awk -v c="$cell" 'toupper($1)==".SUBCKT" && $2==c {for(i=3;i<=NF;i++) print $i}' "$1" | sort | tr '\n' ' '; }
ndev() { grep -cE '^[XxMm]' "$1" || true; }
if [ "$(ndev "$sch")" = 0 ]; then
    [ "$(ndev "$lay")" = 0 ] || { echo "LVS $cell FAIL layout has devices, schematic none"; exit 1; }
    [ "$(ports "$lay")" = "$(ports "$sch")" ] \
        || { echo "LVS $cell FAIL ports differ: layout [$(ports "$lay")] schematic [$(ports "$sch")]"; exit 1; }
    echo "LVS $cell match (0 devices, ports equal)"; exit 0
fi
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
netgen -batch lvs "$lay $cell" "$sch $cell" "$setup" "$out.txt" -json >"$out.log" 2>&1 || true
r=$out.txt
[ -s "$r" ] || { echo "LVS $cell FAIL netgen wrote no report ($out.log)"; exit 1; }
if ! grep -q "Final result: Circuits match uniquely." "$r"; then
    why=$(grep -m1 -E "do not match|Netlists do not|failed pin matching|Final result" "$r" || echo "no match")
    echo "LVS $cell FAIL $why"; exit 1
fi
for bad in "Property errors were found." "failed pin matching" "port errors" "do not match"; do
    if grep -q "$bad" "$r"; then echo "LVS $cell FAIL $bad"; exit 1; fi
done
devs=$(grep -m1 "^Number of devices:" "$r" | awk '{print $4}' || true)
echo "LVS $cell match (${devs:-0} devices)"
