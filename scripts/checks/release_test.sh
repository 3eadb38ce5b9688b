#!/usr/bin/env bash
# make release, both ways.
#   refuse: in this tree, while spec/unmet.yaml holds a row, make release exits
#           non-zero with one line naming the list and writes no archive
#   build:  in a copy of the sources (mtimes kept, so the build of this tree
#           is up to date for it) with an empty unmet list, make release builds
#           the archive, and it holds every view of every cell (release.py check)
# usage: release_test.sh refuse|build <workdir> "<cells>"
set -uo pipefail
case=${1:?usage: release_test.sh refuse|build <workdir> "<cells>"} work=${2:?} cells=${3:?}
root=$(cd "$(dirname "$0")/../.." && pwd)
rm -rf "$work"; mkdir -p "$work"; work=$(cd "$work" && pwd)
case $case in
refuse)
    n=$(python3 "$root/scripts/unmet.py" count)
    [ "$n" -gt 0 ] || { echo "RELEASE refuse FAIL the unmet list is empty: nothing to refuse (the build case covers it)"; exit 1; }
    out=$(cd "$root" && make --no-print-directory release RELEASE_DIR="$work/out" </dev/null 2>&1); st=$?
    lines=$(printf '%s\n' "$out" | grep -c .)
    echo "RELEASE refuse: make release -> exit $st, $lines line(s):"; printf '%s\n' "$out" | sed 's/^/  | /'
    bad=0
    [ $st -ne 0 ] || { echo "RELEASE refuse FAIL exit 0"; bad=1; }
    [ "$lines" -eq 1 ] || { echo "RELEASE refuse FAIL $lines lines, not one"; bad=1; }
    grep -q "spec/unmet.yaml" <<<"$out" || { echo "RELEASE refuse FAIL the line does not name spec/unmet.yaml"; bad=1; }
    [ ! -e "$work/out" ] || { echo "RELEASE refuse FAIL wrote $(ls "$work/out")"; bad=1; }
    [ $bad = 0 ] && echo "RELEASE refuse ok: $n figure(s) on the list"
    exit $bad ;;
build)
    mkdir -p "$work/src"
    ( cd "$root" && git ls-files -co --exclude-standard | grep -v '^build/' \
          | while IFS= read -r f; do [ -e "$f" ] && printf '%s\0' "$f"; done | xargs -0 tar cf - ) | tar xf - -C "$work/src" \
        || { echo "RELEASE build FAIL could not copy the sources"; exit 1; }
    # the copy's list is empty; its own mtime is the one file newer than the build
    printf '# emptied by scripts/checks/release_test.sh\nunmet: []\n' >"$work/src/spec/unmet.yaml"
    ( cd "$work/src" && make --no-print-directory release B="$root/build" RELEASE_DIR="$work/out" </dev/null ) >"$work/make.log" 2>&1
    st=$?
    tail -3 "$work/make.log"
    version=$(python3 "$root/scripts/spec.py" get version)
    arc=$work/out/$(python3 "$root/scripts/spec.py" get library)-$version.tar.gz
    [ $st -eq 0 ] && [ -s "$arc" ] || { echo "RELEASE build FAIL make release exit $st, no archive $arc (log $work/make.log)"; exit 1; }
    python3 "$root/scripts/release.py" check "$arc" $cells ;;
*) echo "release_test: unknown case '$case'"; exit 2 ;;
esac
