#!/usr/bin/env python3
"""KLayout XOR of diff, poly and met1 of each given cell against every cell of
sky130_fd_sc_hd: a cell is "equal" to a kit cell when the XOR of all three
layers is empty in some orientation (R0, MX, MY, R180). Any equal cell fails.
usage: xor_kit.py <cell.gds>...   (top cell = file name)
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402

LAYERS = [(65, 20), (66, 20), (68, 20)]   # diff, poly, met1
ORIENT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def regions(layout, cell):
    out = []
    for ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out.append(r.merged())
    return out


def normalise(regs):
    box = db.Box()
    for r in regs:
        box += r.bbox()
    return [r.moved(-box.left, -box.bottom) for r in regs], box.width(), box.height()


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("xor_kit: PDK_ROOT is not set")
    kit = db.Layout()
    kit.read(os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds"))
    kit_sigs = []
    for c in kit.each_cell():
        if c.name.startswith("sky130_fd_sc_hd__"):
            regs, w, h = normalise(regions(kit, c))
            kit_sigs.append((c.name, regs, w, h))
    row, = spec.limits("xor")
    bad = False
    for gds in sys.argv[1:]:
        name = os.path.basename(gds)[:-4]
        lay = db.Layout()
        lay.read(gds)
        top = lay.cell(name)
        if top is None:
            print(f"XOR {name} FAIL no cell {name} in {gds}")
            bad = True
            continue
        scale = db.ICplxTrans(lay.dbu / kit.dbu)
        base = [r.transformed(scale) for r in regions(lay, top)]
        equal = []
        for oname, o in ORIENT.items():
            regs, w, h = normalise([r.transformed(db.Trans(o)) for r in base])
            for kname, kregs, kw, kh in kit_sigs:
                if (kw, kh) != (w, h):
                    continue
                if all((a ^ b).is_empty() for a, b in zip(regs, kregs)):
                    equal.append(f"{kname}({oname})")
        ok, text = spec.gate(row, len(equal))
        if not ok:
            print(f"XOR {name} FAIL equal to kit cell(s) {', '.join(equal)} ({text})")
            bad = True
        else:
            print(f"XOR {name} ok: no equal cell among {len(kit_sigs)} sky130_fd_sc_hd cells")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
