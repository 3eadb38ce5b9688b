# Verdict of a DRC check, shared by drc.sh (leaf rows and abutment array),
# bank_drc.sh (tiles, macro) and block_drc.sh (routed block). Source it, then
#   drc_gate <check> <magic.log> <layout.gds>...
# runs the kit KLayout deck on every GDS (drc_klayout.sh, $JOBS at a time),
# waits for the caller's background jobs (block_drc.sh runs Magic beside the
# deck), and for every layout - the base name of a GDS or of a
# "DRC <layout> <count>|EMPTY" line in the Magic log - compares its Magic count
# and its KLayout count with the spec (scripts/spec.py gate <check>
# magic_items|klayout_items). A count that is missing or not one number
# (no line, "EMPTY", "deck-failed", two lines) is compared as "missing", which
# fails. Returns 1 on any failed gate, else 0.
drc_gate() {
    local check=$1 log=$2; shift 2
    local here kout kst layouts l mn kn bad=0
    here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
    kout=$(JOBS=${JOBS:-2} "$here/drc_klayout.sh" "$@"); kst=$?
    wait
    grep -E '^(RULE |DRC \S+ ([0-9]+$|EMPTY))' "$log" 2>/dev/null
    echo "$kout"
    [ $kst -eq 0 ] || { echo "DRC FAIL $check: kit deck runner exit $kst"; bad=1; }
    layouts=$( { for l in "$@"; do basename "$l" .gds; done
                 awk '$1=="DRC" && (($3 ~ /^[0-9]+$/ && NF==3) || $3=="EMPTY") {print $2}' "$log" 2>/dev/null; } | sort -u)
    for l in $layouts; do
        mn=$(awk -v t="$l" '$1=="DRC" && $2==t && (NF==3 || $3=="EMPTY") {print $3}' "$log" 2>/dev/null)
        kn=$(echo "$kout" | awk -v t="$l" '$1=="KDRC" && $2==t {print $3}')
        [[ $mn =~ ^[0-9]+$ ]] || { echo "DRC FAIL $l: no Magic count in $log (${mn:-no DRC line}); its end:"
                                   tail -5 "$log" 2>/dev/null; mn=missing; }
        [[ $kn =~ ^[0-9]+$ ]] || { echo "DRC FAIL $l: no kit deck count (${kn:-no KDRC line})"; kn=missing; }
        python3 "$here/../spec.py" gate "$check" magic_items "$mn" --cell "$l" || bad=1
        python3 "$here/../spec.py" gate "$check" klayout_items "$kn" --cell "$l" || bad=1
    done
    [ -n "$layouts" ] || { echo "DRC FAIL $check: no layout checked"; bad=1; }
    return $bad
}
