#!/usr/bin/env python3
"""Put the R and C elements of a Magic-extracted SPICE netlist in a canonical order.

ext2spice writes the parasitic capacitors in an order that changes from run to
run (same elements, different order). ngspice's result then moves in the 4th
digit, and the Liberty characterised from it would not be reproducible. Inside
each .subckt the R and C lines are sorted by their nodes and value and renumbered
(R0.., C0..); devices and everything else keep their place.
usage: canon_spice.py <netlist.spice>   (rewritten in place)
"""
import os
import sys


def canon(lines):
    out, block = [], []

    def flush():
        if not block:
            return
        for kind in ("R", "C"):
            el = sorted((l.split() for l in block if l[0].upper() == kind),
                        key=lambda t: (t[1], t[2], t[3:]))
            for i, t in enumerate(el):
                out.append(" ".join([f"{kind}{i}"] + t[1:]) + "\n")
        block.clear()

    for l in lines:
        # single-line R/C elements (no continuation follows them in ext2spice output)
        if l[:1].upper() in ("R", "C") and len(l.split()) >= 4:
            block.append(l)
            continue
        flush()
        out.append(l)
    flush()
    return out


def main():
    if len(sys.argv) != 2 or not os.path.isfile(sys.argv[1]):
        sys.exit("usage: canon_spice.py <netlist.spice>")
    p = sys.argv[1]
    lines = open(p).readlines()
    if any(l.startswith("+") for i, l in enumerate(lines) if i and lines[i - 1][:1].upper() in "RC"):
        sys.exit(f"{p}: an R/C element continues on a '+' line; not canonicalised")
    new = canon(lines)
    tmp = p + ".tmp"
    with open(tmp, "w") as fh:
        fh.writelines(new)
    os.replace(tmp, p)


if __name__ == "__main__":
    main()
