#!/usr/bin/env python3
"""Verdict of a netgen LVS report, against the spec (check lvs): the one
reading of netgen's output for the leaf cells, tiles and the block.

usage: lvs_verdict.py <cell> <report.txt>     (netgen's -json file beside it: <report>.json)
Metrics: match_uniquely (1 when the report ends "Final result: Circuits match
uniquely."), mismatches (bad nets + bad elements of the top circuit in the
JSON, and any "do not match" line), property_errors ("Property errors were
found."), pin_errors ("failed pin matching", "port errors"). Prints
"LVS <cell> match (N devices)" or "LVS <cell> FAIL <broken limits>"; exit 1 on FAIL.
"""
import json
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402


def metrics(text, js=None):
    """The metrics of a report (text) and its JSON (parsed list, or None)."""
    bad = 0
    if js:
        top = js[-1] if isinstance(js, list) and js else {}
        bad = len(top.get("badnets", [])) + len(top.get("badelements", []))
    bad += len(re.findall(r"do not match", text))
    return {
        "match_uniquely": 1 if re.search(r"^Final result: Circuits match uniquely\.", text, re.M) else 0,
        "mismatches": bad,
        "property_errors": len(re.findall(r"Property errors were found\.", text)),
        "pin_errors": len(re.findall(r"failed pin matching|port errors", text)),
    }


def verdict(cell, text, js=None):
    """(ok, line): every lvs limit of the spec against the report's metrics."""
    m = metrics(text, js)
    broken = []
    for r in spec.limits("lvs", cell):
        ok, t = spec.gate(r, m[r["metric"]])
        if not ok:
            broken.append(t)
    if broken:
        return False, f"LVS {cell} FAIL {'; '.join(broken)}"
    devs = re.findall(r"^Number of devices:\s*(\d+)", text, re.M)   # the top circuit's is the last
    return True, f"LVS {cell} match ({devs[-1] if devs else 0} devices)"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    cell, rep = sys.argv[1:]
    if not os.path.isfile(rep) or not os.path.getsize(rep):
        print(f"LVS {cell} FAIL netgen wrote no report {rep}")
        return 1
    jf = os.path.splitext(rep)[0] + ".json"
    js = json.load(open(jf)) if os.path.isfile(jf) else None
    ok, line = verdict(cell, open(rep).read(), js)
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
