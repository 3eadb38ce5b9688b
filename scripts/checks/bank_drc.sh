#!/usr/bin/env bash
# DRC of one bank tile: Magic drc(full) on the flattened tile drawn from the
# leaf .mag files (the tile script in ULVLS_BANK_MODE=drc), then the kit
# KLayout deck (feol, beol, offgrid) on the tile GDS; both counts through the
# spec gate of check bank_drc (drc_gate.sh).
# usage: bank_drc.sh <tile-script.tcl> <tile.gds> <workdir>   (env as the tile script)
set -uo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set (path holding sky130A)}"
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
source "$here/drc_gate.sh"
script=$1 gds=$2 work=$3
top=$(basename "$gds" .gds)
rm -rf "$work"; mkdir -p "$work"
ULVLS_BANK_MODE=drc ULVLS_OUT=$(dirname "$(readlink -f "$gds")") \
    "$root/scripts/magic/run.sh" "$script" "$work/magic.log" || { echo "DRC $top magic run failed ($work/magic.log)"; exit 1; }
# the kit deck writes its report next to its input: work on a copy
cp "$gds" "$work/$top.gds"
JOBS=1 drc_gate bank_drc "$work/magic.log" "$work/$top.gds"
