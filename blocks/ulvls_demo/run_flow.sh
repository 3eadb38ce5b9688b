#!/usr/bin/env bash
# Run the ulvls_demo block through ORFS (sky130hd) from scratch into $BLK_WORK.
# env (set by mk/30_block.mk): FLOW_HOME, PDK_ROOT, BLK_WORK, BLK_LEFS, BLK_LIB_TT, BLK_SDC,
# BLK_GDS, BLK_DEFINES, BLK_DIE, BLK_CORE, BLK_MACRO_TCL, NUM_CORES.
# Writes $BLK_WORK/flow_time.txt (wall seconds of the whole flow).
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set (OpenROAD-flow-scripts flow directory)}"
for f in $BLK_LEFS $BLK_LIB_TT $BLK_GDS $BLK_SDC; do
    [ -s "$f" ] || { echo "BLOCK FAIL missing input $f (not built or not committed yet)"; exit 1; }
done
root=$(cd "$(dirname "$0")/../.." && pwd)
# the merged GDS takes the kit cells from $PDK_ROOT, not from the ORFS platform's
# older copy (5 hd cells differ in poly/npc there; its clkdlybuf4s18_1 fails licon.8a)
KIT_GDS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
[ -s "$KIT_GDS" ] || { echo "BLOCK FAIL no kit GDS $KIT_GDS"; exit 1; }
rm -rf "$BLK_WORK/flow"
mkdir -p "$BLK_WORK"
t0=$(date +%s.%N)
# ORFS is run serially (its own steps use NUM_CORES threads); an inherited
# jobserver (make -jN test) makes its intermediate rules race
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -j1 --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/blocks/ulvls_demo/config.mk" WORK_HOME="$BLK_WORK/flow" \
    ULVLS_ROOT="$root" ULVLS_SDC="$BLK_SDC" ULVLS_LEFS="$BLK_LEFS" ULVLS_LIBS="$BLK_LIB_TT" ULVLS_GDS="$BLK_GDS" \
    ULVLS_DEFINES="$BLK_DEFINES" ULVLS_DIE_AREA="$BLK_DIE" ULVLS_CORE_AREA="$BLK_CORE" \
    ULVLS_MACRO_TCL="$BLK_MACRO_TCL" NUM_CORES="${NUM_CORES:-2}" \
    GDS_FILES="$KIT_GDS $BLK_GDS" >"$BLK_WORK/flow.log" 2>&1 \
    || { tail -40 "$BLK_WORK/flow.log"; echo "BLOCK FAIL: ORFS flow failed (log $BLK_WORK/flow.log)"; exit 1; }
t=$(echo "$(date +%s.%N) - $t0" | bc)
printf '%.1f\n' "$t" >"$BLK_WORK/flow_time.txt"
grep -E '^[0-9]_[0-9a-z_]+ +[0-9]+ ' "$BLK_WORK/flow.log" || true
printf 'BLOCK flow wall time %.1f s on NUM_CORES=%s\n' "$t" "${NUM_CORES:-2}"
