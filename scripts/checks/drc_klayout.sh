#!/usr/bin/env bash
# The kit's KLayout deck (feol, beol, offgrid on) on each GDS given; prints
#   KDRC <layout> <items>  and per-category counts (KRULE <layout> <n> <rule>);
# exit 1 if the deck gave no count for a layout. The counts are compared with
# the spec by drc_gate.sh.
# usage: drc_klayout.sh file.gds...
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set (path holding sky130A)}"
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
[ -f "$deck" ] || { echo "drc_klayout: kit deck not found: $deck" >&2; exit 2; }
one() {
    gds=$(readlink -f "$1"); top=$(basename "$gds" .gds); rep=${gds%.gds}.lyrdb; rm -f "$rep"
    klayout -b -rd input="$gds" -rd report="$rep" -rd feol=true -rd beol=true -rd offgrid=true \
        -rd top_cell="$top" -r "$deck" >"${gds%.gds}.klayout.log" 2>&1 \
        && [ -s "$rep" ] || { echo "KDRC $top deck-failed (see ${gds%.gds}.klayout.log)"; return 0; }
    python3 - "$rep" "$top" <<'PY'
import sys, collections, xml.etree.ElementTree as ET
rep, top = sys.argv[1:]
c = collections.Counter(i.findtext('category').strip("'") for i in ET.parse(rep).getroot().iter('item'))
print(f"KDRC {top} {sum(c.values())}")
for k, v in sorted(c.items()): print(f"KRULE {top} {v} {k}")
PY
}
export -f one; export deck
out=$(printf '%s\n' "$@" | xargs -P "${JOBS:-2}" -I{} bash -c 'one "$@"' _ {})
echo "$out"
! echo "$out" | awk '$1=="KDRC" && $3 !~ /^[0-9]+$/ {bad=1} END {exit !bad}'
