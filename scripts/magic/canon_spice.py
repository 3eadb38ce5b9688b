#!/usr/bin/env python3
"""Put the R and C elements of a Magic-extracted SPICE netlist in a canonical order.

ext2spice writes the parasitic capacitors in an order that changes from run to
run (same elements, different order). ngspice's result then moves in the 4th
digit, and the Liberty characterised from it would not be reproducible. Inside
each .subckt the R and C lines are sorted by their nodes and value and renumbered
(R0.., C0..); devices and everything else keep their place.
With --pairs, each R and C also has its two nodes written in sorted order (a
two-terminal element is the same either way round): the flattened tiles' ext2spice
writes a capacitor's nodes in either order from run to run (the leaves' never
did), which moved the element's place in the sorted list and the macros'
characterisation in its 4th digit. (The leaves keep their nodes as written, so
their netlists, and the Liberty characterised from them, stay as they were.)
usage: canon_spice.py [--pairs] <netlist.spice>   (rewritten in place)
"""
import os
import sys


def canon(lines, pairs=False):
    out, block = [], []

    def flush():
        if not block:
            return
        for kind in ("R", "C"):
            el = [l.split() for l in block if l[0].upper() == kind]
            if pairs:
                el = [[t[0]] + sorted(t[1:3]) + t[3:] for t in el]
            el.sort(key=lambda t: (t[1], t[2], t[3:]))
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
    args = sys.argv[1:]
    pairs = args[:1] == ["--pairs"]
    args = args[1:] if pairs else args
    if len(args) != 1 or not os.path.isfile(args[0]):
        sys.exit("usage: canon_spice.py [--pairs] <netlist.spice>")
    p = args[0]
    lines = open(p).readlines()
    if any(l.startswith("+") for i, l in enumerate(lines) if i and lines[i - 1][:1].upper() in "RC"):
        sys.exit(f"{p}: an R/C element continues on a '+' line; not canonicalised")
    new = canon(lines, pairs)
    tmp = p + ".tmp"
    with open(tmp, "w") as fh:
        fh.writelines(new)
    os.replace(tmp, p)


if __name__ == "__main__":
    main()
