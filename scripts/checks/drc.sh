#!/usr/bin/env bash
# DRC of the leaf cells: Magic drc(full) on tap|cell|tap rows and on the
# abutment array (scripts/checks/drc_magic.tcl), then the kit's KLayout deck
# (feol, beol, offgrid) on the same layouts; every count through the spec gate
# of check drc (drc_gate.sh). Exit 1 on any failed gate.
# usage: drc.sh <cell>...
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
source "$here/drc_gate.sh"
out=${ULVLS_DRC_OUT:-$root/build/checks/drc}   # own dir for parallel runs
rm -rf "$out"; mkdir -p "$out"
ULVLS_OUT=$out ULVLS_BUILD=${ULVLS_BUILD:-$root/build} ULVLS_CELLS="$*" \
    "$root/scripts/magic/run.sh" "$here/drc_magic.tcl" "$out/magic.log" || { echo "DRC magic run failed ($out/magic.log)"; exit 1; }
bad=0
# one row per cell and the array: a layout Magic did not count is missing
n=$(grep -cE '^DRC \S+ [0-9]+$' "$out/magic.log")
[ "$n" -ge $(( $# + 1 )) ] || { echo "DRC FAIL only $n of $(( $# + 1 )) layouts checked"; bad=1; }
JOBS=${JOBS:-2} drc_gate drc "$out/magic.log" "$out"/*.gds || bad=1
exit $bad
