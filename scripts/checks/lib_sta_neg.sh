#!/usr/bin/env bash
# The OpenSTA check must reject a Liberty that sta warns about: a copy of our
# library with one level_shifter_type made invalid ("LX") must make
# lib_sta.py fail, and fail on the sta warning about that cell.
# usage: lib_sta_neg.sh <outdir> <lib.lib> -- <cell>:<rc.spice>...
set -uo pipefail
out=$1; lib=$2; shift 2
mkdir -p "$out"
bad=$out/$(basename "$lib")
# whatever the type is (whether it is the right one is lib_mv.py's judgement)
sed -E '0,/level_shifter_type : [A-Z_]+;/s//level_shifter_type : LX;/' "$lib" >"$bad"
cmp -s "$lib" "$bad" && { echo "STANEG FAIL no level_shifter_type to corrupt in $lib"; exit 1; }
log=$(python3 "$(dirname "$0")/lib_sta.py" "$out/sta" "$bad" "$@")
st=$?
echo "$log" | grep "FAIL" | head -5
if [ $st -ne 0 ] && grep -q "FAIL sta:.*[Ww]arning" <<<"$log"; then
    echo "STANEG ok corrupted level_shifter_type rejected"; exit 0
fi
echo "STANEG FAIL lib_sta.py accepted a library with level_shifter_type LX (exit $st)"; exit 1
