#!/usr/bin/env bash
# Run a check on a damaged copy: it must FAIL. Exit 0 when it fails (caught),
# 1 when it passes (the damage went unnoticed).
# usage: expect_fail.sh <check command...>
out=$("$@" 2>&1); st=$?
echo "$out"
if [ $st -ne 0 ]; then echo "CAUGHT: $(basename "$1") rejects the damaged copy"; exit 0; fi
echo "NOT CAUGHT: $(basename "$1") passes the damaged copy"; exit 1
