#!/usr/bin/env python3
"""The arrangements the drc stage checks, in the format of
scripts/checks/arrange_gds.py (which builds each from the cells' own GDS):

  drcrow__<cell>  the cell between two tap_1 (the tap on a shifter's right is
                  the placement rule, NEEDS_TAP_RIGHT in tech/tech.tcl), in four
                  double rows R0, MX, R0, R0 stacked: the cell meets itself
                  top to top, bottom to bottom and top to bottom, aligned.
  drcarray        every cell next to every other and to the kit cells of
                  DRC_KIT_NEIGHBOURS (tech/tech.tcl: a filler, a logic cell, a
                  decap and every kit tap cell), on both sides (the sequence
                  a0 a1 a0 a2 ... visits every ordered pair); a tap_1 after
                  each shifter and about every 12 um (latch-up: diff within
                  15 um of a tap). Four double rows R0, MX, R0, R0 starting
                  0, 2, 1 and 3 sites right (kit fill_1 in front), so every
                  vertical abutment a double-row placer can make (top to top,
                  bottom to bottom, top to bottom) is met between different
                  cells at several offsets.
Kit cells (one row high) fill a double-row column as a placer puts them:
R0 in the bottom row, MX in the top row.

usage: drc_arrangements.py <lef>... -- <cell>...
  <lef>: LEF files giving every cell's SIZE (the library LEF and the kit's).
Prints the arrangements on stdout.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from lef_assemble import tech  # noqa: E402  (the reader of tech/tech.tcl)

T = tech(os.path.join(ROOT, "tech", "tech.tcl"))
LIB = T["LIB"]
KIT = "sky130_fd_sc_hd__"
SITE_W, ROW_H, CELL_H = float(T["SITE_W"]), float(T["ROW_H"]), float(T["CELL_H"])
TAP = f"{LIB}__tap_1"
NEEDS_TAP_RIGHT = T["NEEDS_TAP_RIGHT"].split()
KIT_NEIGHBOURS = [KIT + c for c in T["DRC_KIT_NEIGHBOURS"].split()]
TAP_EVERY = 12.0      # um of cells between two taps in the array (latch-up: 15 um)
ROWS = [("R0", 0), ("MX", 2), ("R0", 1), ("R0", 3)]   # (orientation, offset in sites) per double row


def sizes(lefs):
    out = {}
    for path in lefs:
        name = None
        for line in open(path):
            m = re.match(r"\s*MACRO\s+(\S+)", line)
            if m:
                name = m.group(1)
            m = re.match(r"\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", line)
            if m and name:
                out.setdefault(name, (float(m.group(1)), float(m.group(2))))
    return out


def fmt(v):
    return f"{v:.3f}".rstrip("0").rstrip(".")


def column(cell, x, y, orient, size):
    """Placements of one column of a double row whose bottom is at y."""
    w, h = size[cell]
    if cell.startswith(KIT):
        if abs(h - ROW_H) > 1e-6:
            raise SystemExit(f"drc_arrangements: kit cell {cell} is {h} high, not one row")
        return [f"{cell}@{fmt(x)},{fmt(y)},R0", f"{cell}@{fmt(x)},{fmt(y + CELL_H)},MX"]
    if abs(h - CELL_H) > 1e-6:
        raise SystemExit(f"drc_arrangements: {cell} is {h} high, not a double row")
    return [f"{cell}@{fmt(x)},{fmt(y if orient == 'R0' else y + CELL_H)},{orient}"]


def row(cells, y, orient, size):
    out, x = [], 0.0
    for c in cells:
        out += column(c, x, y, orient, size)
        x += size[c][0]
    return out


def arrangements(cells, size):
    out = []
    for c in cells:
        seq = [TAP, c, TAP]
        items = []
        for k, (orient, _) in enumerate(ROWS):
            items += row(seq, k * CELL_H, orient, size)
        out.append(f"drcrow__{c}: " + " ".join(items))
    members = cells + KIT_NEIGHBOURS
    seq, run = [TAP], 0.0
    for a in members:
        for b in members:
            for c in (a, b):
                seq.append(c)
                run += size[c][0]
                if run > TAP_EVERY or c in NEEDS_TAP_RIGHT:
                    seq.append(TAP)
                    run = 0.0
    seq.append(TAP)
    items = []
    for k, (orient, shift) in enumerate(ROWS):
        items += row([KIT + "fill_1"] * shift + seq, k * CELL_H, orient, size)
    out.append("drcarray: " + " ".join(items))
    return out


def main(argv):
    if "--" not in argv:
        sys.exit(__doc__)
    i = argv.index("--")
    lefs, cells = argv[:i], argv[i + 1:]
    if not lefs or not cells:
        sys.exit(__doc__)
    size = sizes(lefs)
    missing = [c for c in cells + [TAP] + KIT_NEIGHBOURS + [KIT + "fill_1"] if c not in size]
    if missing:
        sys.exit(f"drc_arrangements: no SIZE in the LEF files for {' '.join(sorted(set(missing)))}")
    print("\n".join(arrangements(cells, size)))


if __name__ == "__main__":
    main(sys.argv[1:])
