#!/usr/bin/env bash
# DRC of a routed block's merged final GDS: Magic drc(full) (block_drc.tcl) and
# the kit KLayout deck (feol, beol, offgrid) side by side; both counts through
# the spec gate of check block_drc (drc_gate.sh).
# usage: block_drc.sh <final.gds> <top> <workdir>
set -uo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set (path holding sky130A)}"
gds=$(readlink -f "$1"); top=$2; wd=$3
here=$(cd "$(dirname "$0")" && pwd)
source "$here/drc_gate.sh"
[ -s "$gds" ] || { echo "block_drc: no GDS $gds"; exit 2; }
mkdir -p "$wd"; wd=$(readlink -f "$wd")
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# the kit deck writes its report next to the input: work on a copy in wd
cp "$gds" "$wd/$top.gds"
# no log of an earlier run: its count would be read if this Magic did not start
rm -f "$wd/magic_drc.log"
( cd "$wd" && BLK_GDS="$wd/$top.gds" BLK_TOP="$top" magic -dnull -noconsole -rcfile "$rc" "$here/block_drc.tcl" </dev/null >"$wd/magic_drc.log" 2>&1 ) &
# drc_gate waits for this Magic run before it reads its log
JOBS=1 drc_gate block_drc "$wd/magic_drc.log" "$wd/$top.gds"
