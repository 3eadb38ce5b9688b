#!/usr/bin/env python3
"""LEF mutant: copy a library LEF with one PIN rect of one MACRO moved off its
layout shape (the rect keeps its size and layer and stays inside the cell, but
no longer lies on the labelled shape of its net in build/<cell>/<cell>.gds).

usage: lef_pin.py <lef> <cell> <build-dir> <out.lef> [<pin>]
Pin default: the first of A, SLEEP, X, HI, LO the macro has. Prints what moved.
"""
import re
import sys

import klayout.db as db

DRAW = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}
DBU = 1000


def main():
    if len(sys.argv) not in (5, 6):
        sys.exit(__doc__)
    lef, cell, build, out = sys.argv[1:5]
    lines = open(lef).read().split("\n")
    # locate the macro, its SIZE and the rects of each pin
    macro = pin = layer = None
    size, rects = None, {}
    for i, raw in enumerate(lines):
        t = raw.strip().rstrip(";").split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = t[1]
        elif macro == cell and t[0] == "SIZE":
            size = (float(t[1]), float(t[3]))
        elif macro == cell and t[0] == "PIN":
            pin = t[1]
        elif macro == cell and t[0] == "END" and len(t) > 1 and t[1] in (pin, cell):
            pin = None
            if t[1] == cell:
                break
        elif macro == cell and pin and t[0] == "LAYER":
            layer = t[1]
        elif macro == cell and pin and t[0] == "RECT":
            rects.setdefault(pin, []).append((i, layer, [float(v) for v in t[1:5]]))
    if size is None:
        sys.exit(f"lef_pin: no MACRO {cell} with a SIZE in {lef}")
    want = [sys.argv[5]] if len(sys.argv) == 6 else ["A", "SLEEP", "X", "HI", "LO"]
    pins = [p for p in want if p in rects and rects[p][0][1] in DRAW]
    if not pins:
        sys.exit(f"lef_pin: {cell} has none of the pins {want} on a drawn layer")
    p = pins[0]
    idx, layer, (x0, y0, x1, y1) = rects[p][0]
    layout = db.Layout()
    layout.read(f"{build}/{cell}/{cell}.gds")
    top = layout.cell(cell)
    shape = db.Region(top.begin_shapes_rec(layout.find_layer(*DRAW[layer]))).merged()
    own = shape.interacting(db.Region(db.Box(*(round(v * DBU) for v in (x0, y0, x1, y1)))))
    # slide the rect in 0.05 um steps, nearest first, to the first place inside
    # the cell where it no longer lies within the shape it was drawn on
    w, h = x1 - x0, y1 - y0
    cands = []
    for k in range(1, 200):
        for dx, dy in ((k, 0), (-k, 0), (0, k), (0, -k)):
            nx0, ny0 = x0 + dx * 0.05, y0 + dy * 0.05
            if 0 <= nx0 and nx0 + w <= size[0] and 0 <= ny0 and ny0 + h <= size[1]:
                cands.append((k, nx0, ny0))
    for k, nx0, ny0 in cands:
        b = db.Box(*(round(v * DBU) for v in (nx0, ny0, nx0 + w, ny0 + h)))
        if not (db.Region(b) - own).is_empty():
            break
    else:
        sys.exit(f"lef_pin: no place found to move pin {p} of {cell} off its shape")
    new = f"RECT {nx0:.3f} {ny0:.3f} {nx0 + w:.3f} {ny0 + h:.3f} ;"
    lines[idx] = re.sub(r"RECT .*", new, lines[idx])
    open(out, "w").write("\n".join(lines))
    print(f"LEFMUT {cell} pin {p} {layer} rect ({x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}) moved to "
          f"({nx0:.3f} {ny0:.3f}), {k * 0.05:.2f} um")


if __name__ == "__main__":
    main()
