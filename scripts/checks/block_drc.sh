#!/usr/bin/env bash
# DRC of a routed block's merged final GDS: Magic drc(full) and the kit KLayout
# deck (feol, beol, offgrid); both must report 0.
# usage: block_drc.sh <final.gds> <top> <workdir>
set -uo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set (path holding sky130A)}"
gds=$(readlink -f "$1"); top=$2; wd=$3
here=$(cd "$(dirname "$0")" && pwd)
[ -s "$gds" ] || { echo "block_drc: no GDS $gds"; exit 2; }
mkdir -p "$wd"; wd=$(readlink -f "$wd")
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# the kit deck writes its report next to the input: work on a copy in wd
cp "$gds" "$wd/$top.gds"
( cd "$wd" && BLK_GDS="$wd/$top.gds" BLK_TOP="$top" magic -dnull -noconsole -rcfile "$rc" "$here/block_drc.tcl" </dev/null >"$wd/magic_drc.log" 2>&1 ) &
mp=$!
kout=$(JOBS=1 "$here/drc_klayout.sh" "$wd/$top.gds"); kst=$?
wait $mp
grep -E '^(RULE |DRC \S+ [0-9]+$)' "$wd/magic_drc.log"
echo "$kout"
fail=0
mn=$(awk -v t="$top" '$1=="DRC" && $2==t && $3 ~ /^[0-9]+$/ {print $3}' "$wd/magic_drc.log")
[ -n "$mn" ] || { echo "BLOCK FAIL Magic DRC gave no count (log $wd/magic_drc.log)"; tail -5 "$wd/magic_drc.log"; fail=1; }
[ -z "$mn" ] || [ "$mn" = 0 ] || { echo "BLOCK FAIL Magic drc(full): $mn errors"; fail=1; }
kn=$(echo "$kout" | awk '$1=="KDRC"{print $3}')
[ "$kn" = 0 ] && [ $kst -eq 0 ] || { echo "BLOCK FAIL KLayout kit deck: ${kn:-no result}"; fail=1; }
echo "BLOCK DRC $top: magic drc(full) ${mn:-?}, klayout kit deck ${kn:-?}"
exit $fail
