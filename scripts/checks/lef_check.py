#!/usr/bin/env python3
"""LEF check: every PIN shape of every MACRO is drawn in the layout, and every
pin has a shape on met1 or above (or its well, for VPB/VNB) that carries a
label of the same net (pwell has no drawn mask: the rect must hold a VNB-style
pwell label). Optionally the committed LEF must equal
the regenerated one.

usage: lef_check.py <lef> <build-dir> [--equal <committed.lef>]
Prints "LEF <cell> ok (<n> pin shapes)" or "LEF <cell> FAIL ..."; exit 1 on failure.
"""
import re
import sys

import klayout.db as db

DRAW = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20),
        "met4": (71, 20), "nwell": (64, 20)}
LABEL = {"li1": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)],
         "met3": [(70, 5), (70, 16)], "met4": [(71, 5), (71, 16)], "nwell": [(64, 5), (64, 16)],
         "pwell": [(64, 59)]}
DBU = 1000
ROUTE = ("met1", "met2", "met3", "met4")


def parse_lef(path):
    macros, cur, pin, layer = {}, None, None, None
    for raw in open(path):
        s = raw.strip().rstrip(";").strip()
        t = s.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = macros.setdefault(t[1], [])
        elif t[0] == "PIN" and cur is not None:
            pin = t[1]
        elif t[0] == "OBS":
            pin = None
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and pin is not None:
            x0, y0, x1, y1 = (round(float(v) * DBU) for v in t[1:5])
            cur.append((pin, layer, db.Box(x0, y0, x1, y1)))
    return macros


def texts(layout, top, layers):
    out = []
    for ln, dt in layers:
        li = layout.find_layer(ln, dt)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                out.append((s.text.string, it.trans() * s.text.trans.disp.to_p()))
            it.next()
    return out


def check_cell(cell, pins, gds):
    """Every pin rect is drawn in the layout; every pin has at least one rect
    on a labelled shape of its own net, and that rect is on met1 or above
    unless the pin is a well (VPB nwell, VNB pwell). li1 or nwell rects that
    Magic adds because they connect to the pin need no label of their own."""
    layout = db.Layout()
    layout.read(gds)
    scale = layout.dbu * DBU   # GDS dbu may differ from 1 nm
    top = layout.cell(cell)
    if top is None:
        return f"LEF {cell} FAIL cell not found in {gds}"
    regions, labelled = {}, {}
    for name, layer, box in pins:
        box = box.transformed(db.ICplxTrans(1.0 / scale))
        labels = texts(layout, top, LABEL.get(layer, []))
        labelled.setdefault(name, [])
        if layer == "pwell":
            if any(n == name and box.contains(p) for n, p in labels):
                labelled[name].append(layer)
            continue
        if layer not in DRAW:
            return f"LEF {cell} FAIL pin {name} on unexpected layer {layer}"
        if layer not in regions:
            li = layout.find_layer(*DRAW[layer])
            regions[layer] = (db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()).merged()
        reg = regions[layer]
        if not (db.Region(box) - reg).is_empty():
            return f"LEF {cell} FAIL pin {name} {layer} rect {box} not covered by {layer} in the layout"
        polys = list(reg.interacting(db.Region(box)).each())
        if any(n == name and poly.inside(p) for poly in polys for n, p in labels):
            labelled[name].append(layer)
    for name, layers in labelled.items():
        if not layers:
            return f"LEF {cell} FAIL pin {name}: no pin rect lies on a shape with a {name} label"
        if not set(layers) & (set(ROUTE) | {"nwell", "pwell"}):
            return f"LEF {cell} FAIL pin {name} labelled only on {layers}, not on met1 or above"
    return f"LEF {cell} ok ({len(pins)} pin shapes)"


def main():
    args = sys.argv[1:]
    if len(args) < 2:
        sys.exit(__doc__)
    lef, build = args[0], args[1]
    bad = False
    if "--equal" in args:
        ref = args[args.index("--equal") + 1]
        a = open(lef).read() if lef else ""
        try:
            b = open(ref).read()
        except OSError:
            b = None
        if a != b:
            print(f"LEF library FAIL {ref} differs from the LEF regenerated from layout ({lef}); run make lef-update")
            bad = True
        else:
            print(f"LEF library ok: {ref} equals the regenerated LEF")
    for cell, pins in parse_lef(lef).items():
        msg = check_cell(cell, pins, f"{build}/{cell}/{cell}.gds")
        print(msg)
        bad |= "FAIL" in msg
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
