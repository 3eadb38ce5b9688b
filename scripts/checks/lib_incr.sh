#!/usr/bin/env bash
# Incremental characterisation: with the Liberty up to date, a change of one
# cell's extracted netlist (make -W, what-if) must rebuild exactly that cell's
# per-corner fragments and the libraries, nothing of any other cell; nothing at
# all without a change. Also prints the recorded characterisation times.
# usage: lib_incr.sh <cell> "<cells>" "<corners>"
set -uo pipefail
cell=$1; cells=$2; corners=$3
fail=0
q=$(make -n --no-print-directory liberty 2>&1 | grep -c "char_cell.py\|lib_assemble.py")
if [ "$q" -ne 0 ]; then echo "INCR FAIL liberty not up to date: $q commands would run"; fail=1
else echo "INCR ok nothing to rebuild without a change"; fi
out=$(make -n --no-print-directory -W build/$cell/${cell}_rc.spice liberty 2>&1)
for k in $corners; do
    n=$(grep -c "char_cell.py $cell .* $k " <<<"$out")
    [ "$n" -eq 1 ] || { echo "INCR FAIL $cell $k: $n characterisation runs, expected 1"; fail=1; }
    a=$(grep -c "lib_assemble.py $k " <<<"$out")
    [ "$a" -eq 1 ] || { echo "INCR FAIL library $k: $a assemblies, expected 1"; fail=1; }
done
for c in $cells; do
    [ "$c" = "$cell" ] && continue
    n=$(grep -c "char_cell.py $c " <<<"$out")
    [ "$n" -eq 0 ] || { echo "INCR FAIL $c would be re-characterised after a change of $cell"; fail=1; }
done
[ $fail -eq 0 ] && echo "INCR ok change of $cell: its 2 fragments + 2 libraries rebuilt, no other cell"
echo "recorded characterisation wall times (make -j, per cell and corner):"
cat build/*/char/*.time 2>/dev/null | sort
exit $fail
