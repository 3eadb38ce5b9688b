#!/usr/bin/env python3
"""No shipped Liberty gives a negative leakage.

usage: lib_leakage.py <lib> ...           every cell_leakage_power and every
                                          leakage_power value of every cell,
                                          through the spec's lib_leakage row
       lib_leakage.py damage <lib> <out>  a copy whose first cell_leakage_power
                                          is negated (made -1e-6 if it is 0):
                                          the check must reject it

A passive cell cannot deliver power, so a negative value is the bench's error
(tie_1 once shipped -4.456e-6 nW: an operating point's round-off read off its
supply, scripts/char/char_cell.py leak_op). Exit 1 on any value that fails the
row, on a file with no cell, or on a cell with no leakage at all.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import libread  # noqa: E402
import spec  # noqa: E402


def check(paths):
    row, = spec.limits("lib_leakage")
    bad = n = 0
    for path in paths:
        lib = libread.read(path)
        cells = lib.find("cell")
        if not cells:
            print(f"LEAKAGE FAIL {path}: no cell")
            bad += 1
        for c in cells:
            vals = []
            if "cell_leakage_power" in c.attrs:
                vals.append(("cell_leakage_power", c.num("cell_leakage_power")))
            for g in c.find("leakage_power"):
                vals.append((f"leakage_power when {g.attrs.get('when', '(none)')}", g.num("value")))
            if not vals:
                print(f"LEAKAGE FAIL {os.path.basename(path)} {c.name}: no leakage given")
                bad += 1
            for what, v in vals:
                n += 1
                ok, text = spec.gate(row, v)
                if not ok:
                    print(f"LEAKAGE FAIL {os.path.basename(path)} {c.name} {what}: {text}")
                    bad += 1
    print(f"LEAKAGE {len(paths)} libraries, {n} values, {bad} failures")
    return 1 if bad or not paths else 0


def damage(path, out):
    text = open(path).read()
    m = re.search(r"(?<!\w)(cell_leakage_power\s*:\s*)([-+0-9.eE]+)", text)
    if not m:
        sys.exit(f"damage: no cell_leakage_power in {path}")
    v = float(m.group(2))
    neg = f"{-v:.4g}" if v else "-1e-06"
    with open(out, "w") as fh:
        fh.write(text[:m.start(2)] + neg + text[m.end(2):])
    print(f"damage: first cell_leakage_power {m.group(2)} -> {neg} in {out}")


def main(argv):
    if len(argv) == 3 and argv[0] == "damage":
        damage(argv[1], argv[2])
        return 0
    if not argv or argv[0] == "damage":
        sys.exit(__doc__)
    return check(argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
