#!/usr/bin/env bash
# Verdict of route_check.tcl: OpenROAD routed all 64 A/X nets of bank32 to ports
# on the die edges, detailed routing complete with 0 violations.
# usage: route_check.sh <workdir>
set -uo pipefail
: "${FLOW_HOME:?FLOW_HOME is not set (ORFS, for the sky130hd platform files)}"
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$1; mkdir -p "$work"; log=$work/route.log
ULVLS_ROOT=$root ULVLS_WORK=$(readlink -f "$work") openroad -no_init -no_splash -exit \
    "$root/cells/sky130_ulvls__bank32/route_check.tcl" >"$log" 2>&1
st=$?
grep -E "^ROUTE|Number of violations|Complete detail routing|Total wire length =" "$log"
bad=0
[ $st -eq 0 ] || { echo "ROUTE FAIL openroad exit $st ($log)"; bad=1; }
grep -q "^ROUTE nets 64 unrouted 0$" "$log" || { echo "ROUTE FAIL not all 64 nets routed"; bad=1; }
grep -q "Complete detail routing" "$log" || { echo "ROUTE FAIL detailed routing did not complete"; bad=1; }
v=$(grep "Number of violations" "$log" | tail -1 | grep -oE "[0-9]+" | tail -1)
[ "${v:-x}" = 0 ] || { echo "ROUTE FAIL ${v:-no} violations after detailed routing"; bad=1; }
[ $bad = 0 ] && echo "ROUTE sky130_ulvls__bank32 ok: 64 nets routed from the die edges to the macro pins, 0 violations"
exit $bad
