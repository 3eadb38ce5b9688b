#!/usr/bin/env bash
# DRC of the leaf cells: Magic drc(full) on tap|cell|tap rows and on the
# abutment array (scripts/checks/drc_magic.tcl), then the kit's KLayout deck
# (feol, beol, offgrid) on the same layouts. Exit 1 on any error.
# usage: drc.sh <cell>...
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
out=${ULVLS_DRC_OUT:-$root/build/checks/drc}   # own dir for parallel runs
rm -rf "$out"; mkdir -p "$out"
ULVLS_OUT=$out ULVLS_BUILD=${ULVLS_BUILD:-$root/build} ULVLS_CELLS="$*" \
    "$root/scripts/magic/run.sh" "$here/drc_magic.tcl" "$out/magic.log" || { echo "DRC magic run failed ($out/magic.log)"; exit 1; }
grep -E '^(DRC \S+ [0-9]+$|RULE )' "$out/magic.log"
bad=0
res=$(grep -E '^DRC \S+ [0-9]+$' "$out/magic.log")
n=$(echo "$res" | grep -c .)
[ "$n" -ge $(( $# + 1 )) ] || { echo "DRC FAIL only $n of $(( $# + 1 )) layouts checked"; bad=1; }
if echo "$res" | awk '$3 != 0 {f=1} END {exit !f}'; then
    echo "$res" | awk '$3 != 0 {print "DRC FAIL magic " $2 ": " $3 " errors"}'; bad=1
fi
JOBS=${JOBS:-2} "$here/drc_klayout.sh" "$out"/*.gds || bad=1
exit $bad
