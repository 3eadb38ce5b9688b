#!/usr/bin/env bash
# Run one check, keep its output in <result>.log and its verdict in
# <result>.pass or <result>.fail (counted by run_tests.sh). Exit status = the check's.
# usage: record.sh <result-prefix> <command...>
res=$1; shift
mkdir -p "$(dirname "$res")"
rm -f "$res.pass" "$res.fail"
"$@" >"$res.log" 2>&1
st=$?
cat "$res.log"
if [ $st -eq 0 ]; then touch "$res.pass"; else touch "$res.fail"; echo "FAILED: $*" >&2; fi
exit $st
