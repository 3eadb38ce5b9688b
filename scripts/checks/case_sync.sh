#!/usr/bin/env bash
# Every case handed over in ../shared/cases/ (beside the repository) has a
# byte-equal committed copy in tests/fixtures/cases/, which stage cases runs.
# Without ../shared/cases the committed copies run as they are.
# usage: case_sync.sh <shared-cases-dir> <fixtures-dir>
set -uo pipefail
shared=$1 fix=$2
if [ ! -d "$shared" ]; then
    echo "CASES no $shared beside the repository: the committed copies in $fix run"; exit 0
fi
bad=0
for d in "$shared"/*/; do
    c=$(basename "$d")
    if [ ! -d "$fix/$c" ]; then echo "CASES FAIL $c: no copy in $fix/$c (copy it and commit)"; bad=1; continue; fi
    if diff -r "$d" "$fix/$c" >/dev/null; then echo "CASES $c: copy equal"
    else echo "CASES FAIL $c: $fix/$c differs from $d (copy it again and commit)"; diff -r "$d" "$fix/$c" | head -5; bad=1; fi
done
exit $bad
