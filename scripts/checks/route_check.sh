#!/usr/bin/env bash
# Verdict of route_check.tcl: OpenROAD routed all 64 A/X nets of bank32 to ports
# on the die edges, detailed routing complete; the router's violation count and
# the unrouted nets (64 minus the nets routed) through the spec gate of check
# bank_route.
# usage: route_check.sh <workdir>
set -uo pipefail
: "${FLOW_HOME:?FLOW_HOME is not set (ORFS, for the sky130hd platform files)}"
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
work=$1; mkdir -p "$work"; log=$work/route.log
ULVLS_ROOT=$root ULVLS_WORK=$(readlink -f "$work") openroad -no_init -no_splash -exit \
    "$here/route_check.tcl" >"$log" 2>&1
st=$?
grep -E "^ROUTE|Number of violations|Complete detail routing|Total wire length =" "$log"
bad=0
[ $st -eq 0 ] || { echo "ROUTE FAIL openroad exit $st ($log)"; bad=1; }
# bank32 has 64 bus nets (A[31:0], X[31:0]) and no other signal net
read -r nets open < <(awk '$1=="ROUTE" && $2=="nets" && $4=="unrouted" {print $3, $5}' "$log" | tail -1)
[ "${nets:-}" = 64 ] || { echo "ROUTE FAIL ${nets:-no} signal nets in the design, expected the 64 bus nets"; bad=1; }
unrouted=missing
[[ ${nets:-} =~ ^[0-9]+$ && ${open:-} =~ ^[0-9]+$ ]] && unrouted=$(( 64 - (nets - open) ))
grep -q "Complete detail routing" "$log" || { echo "ROUTE FAIL detailed routing did not complete"; bad=1; }
v=$(grep "Number of violations" "$log" | tail -1 | grep -oE "[0-9]+" | tail -1)
python3 "$root/scripts/spec.py" gate bank_route router_violations "${v:-missing}" || bad=1
python3 "$root/scripts/spec.py" gate bank_route unrouted "$unrouted" || bad=1
[ $bad = 0 ] && echo "ROUTE sky130_ulvls__bank32 ok: $(( nets - open )) of 64 nets routed from the die edges to the macro pins, $v violations"
exit $bad
