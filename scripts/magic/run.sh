#!/usr/bin/env bash
# Run a Magic Tcl script in batch with the kit's rc; fail (exit 1) on a Tcl
# error, which Magic itself reports but does not turn into an exit status.
# usage: run.sh <script.tcl> <log>    (parameters go through ULVLS_* env vars)
set -uo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set (path holding sky130A)}"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$rc" ] || { echo "magic: kit rc not found: $rc" >&2; exit 2; }
script=$1 log=$2
mkdir -p "$(dirname "$log")"
magic -dnull -noconsole -rcfile "$rc" "$script" </dev/null >"$log" 2>&1
st=$?
if grep -qE '^Error parsing|invalid command name|^Error:' "$log"; then
    echo "magic: $(basename "$script") failed: $(grep -m1 -E '^Error parsing|invalid command name|^Error:' "$log") (log: $log)" >&2
    exit 1
fi
exit $st
