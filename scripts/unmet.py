#!/usr/bin/env python3
"""The list of what the library has not met yet (spec/unmet.yaml): figures not
met (unmet:) and promised items not built (unbuilt:, the items of the spec's
promises:, judged by scripts/checks/promises.py).

usage: unmet.py print [FILE]   both as one table, with the value measured in
                               this run where a check recorded one
                               (build/results/figures/; for an item, the
                               promises stage's verdict); exit 0
       unmet.py count [FILE]   the number of rows (figures + items); exit 0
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
    rows, its = spec.unmet(path), spec.unmet(path, "unbuilt")
    rel = os.path.relpath(os.path.abspath(path), spec.ROOT)
    if argv[0] == "count":
        print(len(rows) + len(its))
    elif argv[0] == "refuse":
        if rows or its:
            print(f"release refused: {rel} lists {len(rows)} figure(s) not yet met and {len(its)} promised "
                  f"item(s) not built (python3 scripts/unmet.py print)")
            return 1
    else:
        print(f"=== not yet met ({rel}): {len(rows)} figure(s), {len(its)} promised item(s) not built")
        if rows or its:
            print("| figure or item | target | this run | last known | check that will assert it |")
            print("|---|---|---|---|---|")
        for r in rows:
            got = spec.recorded(r["figure"])
            unit = r.get("unit", "")
            now = f"{fmt(got['value'])} {got.get('unit') or unit}".strip() if got else "not measured"
            print(f"| {r['figure']}: {r['what']} | {r['target']} | {now} | {fmt(r['measured'])} {unit} | {r['check']} |")
        for r in its:
            got = spec.recorded(r["item"])
            now = fmt(got["value"]) if got else "not judged"
            print(f"| {r['item']}: {r.get('what', '')} | {r.get('target', '')} | {now} | {r.get('measured', '')} "
                  f"| {r.get('check', '')} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
