#!/usr/bin/env bash
# DRC of the leaf cells as they are delivered: the arrangements of
# scripts/checks/drc_arrangements.py (each cell between taps in four stacked
# double rows R0, MX, R0, R0; the abutment array with the kit's neighbours and
# tap cells) are built from each cell's own GDS (scripts/checks/arrange_gds.py:
# placed by the LEF SIZE box, flattened, nothing re-generated), then checked by
# Magic drc(full) on the GDS read back (drc_gds_magic.tcl) and by the kit's
# KLayout deck (feol, beol, offgrid); every count through the spec gate of
# check drc (drc_gate.sh). Exit 1 on any failed gate.
# usage: drc.sh <cell>...
# env: ULVLS_BUILD (where <cell>/<cell>.gds and <cell>/<cell>.lef are read;
#      default build/), ULVLS_DRC_OUT (output dir, one per parallel run)
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set (path holding sky130A)}"
source "$here/drc_gate.sh"
build=${ULVLS_BUILD:-$root/build}
out=${ULVLS_DRC_OUT:-$root/build/checks/drc}
rm -rf "$out"; mkdir -p "$out/gds"
lib=$(python3 "$root/scripts/spec.py" get library)
kitlef=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
lefs=()
for c in "$@" "${lib}__tap_1"; do lefs+=("$build/$c/$c.lef"); done
python3 "$here/drc_arrangements.py" "${lefs[@]}" "$kitlef" -- "$@" >"$out/arrangements.txt" \
    || { echo "DRC FAIL: no arrangements"; exit 1; }
python3 "$here/arrange_gds.py" "$out/arrangements.txt" "$out/gds" --lib-gds "$build" \
    || { echo "DRC FAIL: arrangements not built"; exit 1; }
gds=("$out"/gds/*.gds)
# Magic beside the kit deck (drc_gate waits for it before it reads the log)
{ ULVLS_GDS_FILES="${gds[*]}" "$root/scripts/magic/run.sh" "$here/drc_gds_magic.tcl" "$out/magic.log"
  echo $? >"$out/magic.rc"; } &
bad=0
JOBS=${JOBS:-2} drc_gate drc "$out/magic.log" "${gds[@]}" || bad=1
[ "$(cat "$out/magic.rc" 2>/dev/null)" = 0 ] || { echo "DRC magic run failed ($out/magic.log)"; bad=1; }
# one row per cell and the array: a layout Magic did not count is missing
n=$(grep -cE '^DRC \S+ [0-9]+$' "$out/magic.log")
[ "$n" -ge $(( $# + 1 )) ] || { echo "DRC FAIL only $n of $(( $# + 1 )) layouts checked"; bad=1; }
exit $bad
