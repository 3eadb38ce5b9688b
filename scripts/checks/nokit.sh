#!/usr/bin/env bash
# nokit: the two commands refuse cleanly without a kit, and a user-facing
# target refuses an unknown cell or corner. Each case runs in a fresh copy of
# the sources (no build/) and must exit non-zero with exactly one line naming
# the problem, and write nothing under the copy's build/.
# usage: nokit.sh <case> <workdir>
#   cases: unset-make unset-test empty-make empty-test nokit-make nokit-test badcell badcorner
set -uo pipefail
case=${1:?usage: nokit.sh <case> <workdir>} work=${2:?usage: nokit.sh <case> <workdir>}
root=$(cd "$(dirname "$0")/../.." && pwd)
rm -rf "$work"; mkdir -p "$work/src"
# the tracked and new files of the working tree as they are (not those deleted from it)
( cd "$root" && git ls-files -co --exclude-standard | grep -v '^build/' \
      | while IFS= read -r f; do [ -e "$f" ] && printf '%s\0' "$f"; done | xargs -0 tar cf - ) | tar xf - -C "$work/src" \
    || { echo "NOKIT $case FAIL could not copy the sources"; exit 1; }
mkdir -p "$work/empty" "$work/other/nokit"
kit=${PDK_ROOT:-}
pdk() { case $1 in unset) echo "-u PDK_ROOT" ;; empty) echo "PDK_ROOT=$work/empty" ;; nokit) echo "PDK_ROOT=$work/other" ;; esac; }
case $case in
    unset-make|empty-make|nokit-make) cmd=(env $(pdk "${case%-*}") make); want='PDK_ROOT' ;;
    unset-test|empty-test|nokit-test) cmd=(env $(pdk "${case%-*}") make test); want='PDK_ROOT' ;;
    badcell)   cmd=(env PDK_ROOT="$kit" make cell CELL=sky130_ulvls__nosuch_1); want="unknown cell 'sky130_ulvls__nosuch_1'" ;;
    badcorner) cmd=(env PDK_ROOT="$kit" make corner CORNER=xx_025C_1v80_lv0v30); want="unknown corner 'xx_025C_1v80_lv0v30'" ;;
    *) echo "nokit: unknown case '$case'"; exit 2 ;;
esac
out=$(cd "$work/src" && "${cmd[@]}" </dev/null 2>&1); st=$?
n=$(printf '%s\n' "$out" | grep -c .)
echo "NOKIT $case: ${cmd[*]} -> exit $st, $n line(s):"
printf '%s\n' "$out" | sed 's/^/  | /'
bad=0
[ $st -ne 0 ] || { echo "NOKIT $case FAIL exit status 0"; bad=1; }
[ "$n" -eq 1 ] || { echo "NOKIT $case FAIL $n lines of output, not one"; bad=1; }
grep -qF -- "$want" <<<"$out" || { echo "NOKIT $case FAIL the line does not name the problem ('$want')"; bad=1; }
if [ -e "$work/src/build" ]; then echo "NOKIT $case FAIL wrote $(find "$work/src/build" | wc -l) paths under build/"; bad=1; fi
[ $bad = 0 ] && echo "NOKIT $case ok"
exit $bad
