#!/usr/bin/env python3
"""Committed LEF/Liberty files must equal the ones regenerated on this run.

usage: lib_equal.py <generated>=<committed> ...
Byte comparison after dropping date lines (lines naming a date/time stamp:
"date", "Date", "Generated on"); the generators write none today, the rule is
there so that a future stamp does not break the check. Characterisation numbers
are already rounded to libfmt.SIG significant digits by the generator.
Prints the first differing lines of each file that differs; exit 1 on any.
"""
import difflib
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402

DATE = re.compile(r"^\s*(date\s*:|\S*\s*[Dd]ate\b|.*Generated on)", re.I)


def lines(path):
    return [l for l in open(path).read().splitlines() if not DATE.match(l)]


def main():
    row, = spec.limits("lib_equal")
    bad = 0
    for pair in sys.argv[1:]:
        gen, com = pair.split("=", 1)
        try:
            a, b = lines(gen), lines(com)
        except OSError as e:
            print(f"EQUAL FAIL {e}")
            bad += 1
            continue
        diff = list(difflib.unified_diff(b, a, com, gen, n=0, lineterm=""))
        ndiff = sum(1 for d in diff[2:] if d[:1] in "+-")
        ok, text = spec.gate(row, ndiff)
        if ok:
            print(f"EQUAL ok {com} == {gen} ({len(a)} lines)")
        else:
            bad += 1
            print(f"EQUAL FAIL {com} differs from {gen} ({text}); "
                  f"`make lib-update` / `make lef-update` rewrites it:")
            print("\n".join(diff[:30]))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
