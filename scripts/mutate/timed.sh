#!/usr/bin/env bash
# Run a command and print its wall time (for the stage log); exit = the command's.
t=$(date +%s.%N)
"$@"; st=$?
printf 'wall time %.1f s: %s\n' "$(echo "$(date +%s.%N) - $t" | bc)" "$(basename "$2")"
exit $st
