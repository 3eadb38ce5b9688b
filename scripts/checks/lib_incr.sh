#!/usr/bin/env bash
# Incremental characterisation: with the Liberty up to date, a change of one
# cell's extracted netlist (make -W, what-if) must rebuild exactly that cell's
# per-corner fragments and the libraries, nothing of any other cell; nothing at
# all without a change. Also prints the recorded characterisation times.
# usage: lib_incr.sh <cell> "<cells>" "<corners>"              leaf cells (make liberty)
#        lib_incr.sh --bank <parts> <bank> "<banks>" "<corners>" bank macros (make bank-liberty;
#                    <parts>: the parts of <bank> per corner, scripts/char/bank_char.py)
set -uo pipefail
if [ "$1" = --bank ]; then
    parts=$2; shift 2
    goal=bank-liberty char=bank_char.py asm=bank_lib.py files="build/*/char/*/*.time"
else
    parts=1
    goal=liberty char=char_cell.py asm=lib_assemble.py files="build/*/char/*.time"
fi
cell=$1; cells=$2; corners=$3
fail=0
q=$(make -n --no-print-directory $goal 2>&1 | grep -c "$char\|$asm")
if [ "$q" -ne 0 ]; then echo "INCR FAIL $goal not up to date: $q commands would run"; fail=1
else echo "INCR ok $goal: nothing to rebuild without a change"; fi
out=$(make -n --no-print-directory -W build/$cell/${cell}_rc.spice $goal 2>&1)
for k in $corners; do
    n=$(grep -c "$char $cell .* $k " <<<"$out")
    [ "$n" -eq "$parts" ] || { echo "INCR FAIL $cell $k: $n characterisation runs, expected $parts"; fail=1; }
    a=$(grep -c "$asm $k " <<<"$out")
    [ "$a" -eq 1 ] || { echo "INCR FAIL library $k: $a assemblies, expected 1"; fail=1; }
done
for c in $cells; do
    [ "$c" = "$cell" ] && continue
    n=$(grep -c "$char $c " <<<"$out")
    [ "$n" -eq 0 ] || { echo "INCR FAIL $c would be re-characterised after a change of $cell"; fail=1; }
done
nk=$(wc -w <<<"$corners")
[ $fail -eq 0 ] && echo "INCR ok change of $cell: its $((parts * nk)) fragments + $nk libraries rebuilt, no other cell"
echo "recorded characterisation wall times (make -j, per cell and corner):"
cat $files 2>/dev/null | sort
exit $fail
