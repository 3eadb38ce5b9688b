#!/usr/bin/env bash
# Run the test stages in order, each one parallel inside (make -j), print the
# wall time of each stage and the closing line "N passed, M failed".
# usage: run_tests.sh <stage>...   (stages are make targets test-<stage>)
set -uo pipefail
cd "$(dirname "$0")/.."
J=${JOBS:-$(nproc)}
export JOBS=$J
rm -rf build/results
t0=$(date +%s.%N)
for s in "$@"; do
    t=$(date +%s.%N)
    echo "=== stage $s (make -j$J test-$s)"
    make --no-print-directory -k -j"$J" "test-$s"
    st=$?
    # the stage's verdict for stage promises (scripts/checks/promises.py); .ok/.bad, not counted as a test
    mkdir -p build/results/stages && touch "build/results/stages/$s.$([ $st -eq 0 ] && echo ok || echo bad)"
    printf '=== stage %s: %s, %.1f s\n' "$s" "$([ $st -eq 0 ] && echo ok || echo FAILED)" "$(echo "$(date +%s.%N) - $t" | bc)"
    [ $st -eq 0 ] || [ "$s" != build ] || { echo "build failed: later stages skipped"; break; }
    if [ "$s" = build ]; then
        # the later stages' long simulations in one pool (mk/98_sims.mk); each
        # stage then finds them made, or runs and records a failed one again
        t=$(date +%s.%N)
        echo "=== simulations of the later stages (make -j$J sims)"
        # JOBS=1: each job runs one ngspice at a time, so the pool never runs more than J
        JOBS=1 make --no-print-directory -k -j"$J" sims
        printf '=== simulations of the later stages: %.1f s\n' "$(echo "$(date +%s.%N) - $t" | bc)"
    fi
done
# the figures not yet met, with the values this run measured (spec/unmet.yaml)
python3 scripts/unmet.py print
pass=$(find build/results -name '*.pass' 2>/dev/null | wc -l)
fail=$(find build/results -name '*.fail' 2>/dev/null | wc -l)
[ -d build/results ] && find build/results -name '*.fail' | sed 's#build/results/#failed: #; s#\.fail$##'
wall=$(echo "$(date +%s.%N) - $t0" | bc)
# reported against the spec's CI budget, never asserted (wall time depends on the host)
printf 'make test wall time %.1f s (%.1f min on %s jobs; CI budget %s min on %s cores, spec ci:)\n' "$wall" \
    "$(echo "$wall / 60" | bc -l)" "$J" "$(python3 scripts/spec.py get ci.budget_minutes)" "$(python3 scripts/spec.py get ci.cores)"
echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ] && [ "$pass" -gt 0 ]
