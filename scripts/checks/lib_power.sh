#!/usr/bin/env bash
# OpenSTA report_power on a tiny netlist of every sky130_ulvls shifter + tie (tests/cases/lib_power),
# kit sky130_fd_sc_hd tt Liberty + one of ours per run. Fails if sta exits non-zero (crash, Critical,
# e.g. a power table axis OpenSTA cannot evaluate), prints a Critical/Error, prints no design total
# power > 0, or reports zero internal power for a shifter instance.
# usage: lib_power.sh <lib.lib>...
[ -n "$PDK_ROOT" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "LIBPOWER FAIL PDK_ROOT is not set to a directory holding sky130A"; exit 1; }
# the kit Liberty of the corner the flow reads (spec block.flow_corner)
spec="python3 $(cd "$(dirname "$0")/../.." && pwd)/scripts/spec.py"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/$($spec corner "$($spec get block.flow_corner)" kit_liberty).lib
[ -f "$kit" ] || { echo "LIBPOWER FAIL no kit Liberty $kit"; exit 1; }
tcl=$(cd "$(dirname "$0")/../.." && pwd)/tests/cases/lib_power/lib_power.tcl
st=0
for lib in "$@"; do
    out=$(ULVLS_KITLIB=$kit ULVLS_LIB=$(realpath "$lib") sta -no_init -no_splash -exit "$tcl" 2>&1)
    rc=$?
    echo "=== $lib (sta exit $rc)"
    echo "$out"
    bad=""
    [ $rc -eq 0 ] || bad="sta exit status $rc"
    echo "$out" | grep -Eq '^(Critical|Error)|[Ss]egmentation|Warning.*(black box|not found)' && bad="$bad; Critical/Error/unlinked cell"
    echo "$out" | awk '$1=="Total" && $5+0>0 {f=1} END {exit !f}' || bad="$bad; no total power > 0"
    for i in u0 u1 u2; do
        echo "$out" | awk -v i=$i '$NF==i && $1+0>0 {f=1} END {exit !f}' || bad="$bad; no internal power for $i"
    done
    if [ -n "$bad" ]; then echo "LIBPOWER FAIL $lib: ${bad#; }"; st=1; else echo "LIBPOWER PASS $lib"; fi
done
exit $st
