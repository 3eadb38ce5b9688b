#!/usr/bin/env python3
"""The list of figures the library has not met yet (spec/unmet.yaml).

usage: unmet.py print [FILE]   the list as a table, with the value measured in
                               this run where a check recorded one
                               (build/results/figures/); exit 0
       unmet.py count [FILE]   the number of rows; exit 0
       unmet.py refuse [FILE]  one line and exit 1 while the list holds a row
                               (make release), else exit 0
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402


def fmt(v):
    return f"{v:.4g}" if isinstance(v, float) else str(v)


def main(argv):
    if not argv or argv[0] not in ("print", "count", "refuse") or len(argv) > 2:
        print(__doc__)
        return 2
    path = argv[1] if len(argv) == 2 else spec.UNMET
    rows = spec.unmet(path)
    rel = os.path.relpath(os.path.abspath(path), spec.ROOT)
    if argv[0] == "count":
        print(len(rows))
    elif argv[0] == "refuse":
        if rows:
            print(f"release refused: {rel} lists {len(rows)} figure(s) not yet met "
                  f"({', '.join(r['figure'] for r in rows)})")
            return 1
    else:
        print(f"=== figures not yet met ({rel}): {len(rows)}")
        if rows:
            print("| figure | target | this run | last known | check that will assert it |")
            print("|---|---|---|---|---|")
        for r in rows:
            got = spec.recorded(r["figure"])
            unit = r.get("unit", "")
            now = f"{fmt(got['value'])} {got.get('unit') or unit}".strip() if got else "not measured"
            print(f"| {r['figure']}: {r['what']} | {r['target']} | {now} | {fmt(r['measured'])} {unit} | {r['check']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
