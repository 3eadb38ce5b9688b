#!/usr/bin/env bash
# DRC of one bank tile: Magic drc(full) on the flattened tile drawn from the
# leaf .mag files (the tile script in ULVLS_BANK_MODE=drc), then the kit
# KLayout deck (feol, beol, offgrid) on the tile GDS. Pass = 0 and 0.
# usage: bank_drc.sh <tile-script.tcl> <tile.gds> <workdir>   (env as the tile script)
set -uo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set (path holding sky130A)}"
root=$(cd "$(dirname "$0")/../.." && pwd)
script=$1 gds=$2 work=$3
top=$(basename "$gds" .gds)
rm -rf "$work"; mkdir -p "$work"
bad=0
ULVLS_BANK_MODE=drc ULVLS_OUT=$(dirname "$(readlink -f "$gds")") \
    "$root/scripts/magic/run.sh" "$script" "$work/magic.log" || { echo "DRC $top magic run failed ($work/magic.log)"; exit 1; }
grep -E '^(RULE|DRC) ' "$work/magic.log"
n=$(awk -v t="$top" '$1=="DRC" && $2==t {print $3}' "$work/magic.log")
[ -n "$n" ] || { echo "DRC $top FAIL no count in $work/magic.log"; exit 1; }
[ "$n" = 0 ] || { echo "DRC FAIL magic $top: $n errors"; bad=1; }
cp "$gds" "$work/$top.gds"
JOBS=1 "$root/scripts/checks/drc_klayout.sh" "$work/$top.gds" || bad=1
exit $bad
