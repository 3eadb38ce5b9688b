#!/usr/bin/env python3
"""A damage in a cell's delivered GDS only (its .mag untouched): a met1 square
(0.30 um, above met1.6's area) beside the bottom VGND rail, its gap to the
rail one grid step under met1.2 (MET1_SPACE of tech/tech.tcl), or with
--legal exactly at it; placed as near the cell's centre as no other met1 of
the cell comes closer than met1.2, so the rail gap is the only fault. The drc stage (scripts/checks/drc.sh), which builds its arrangements
from the cells' own GDS, must fail the damaged copy and pass the legal one.

usage: gds_damage.py <cell> <build-dir> <outdir> [--legal]
Writes <outdir>/<cell>/<cell>.gds (damaged) and links every other file the
drc stage reads (<outdir>/<c>/ -> <build-dir>/<c>/ for the other cells, the
cell's own LEF), so ULVLS_BUILD=<outdir> runs the stage on the copy; prints
one line saying what was done. Exit 1 when there is no place for the square.
"""
import os
import sys

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spec  # noqa: E402
from lef_assemble import tech  # noqa: E402  (the reader of tech/tech.tcl)

T = tech(os.path.join(ROOT, "tech", "tech.tcl"))
GRID = round(float(spec.get("steps.geometry.abs")) * 1000)      # nm
SPACE = round(float(T["MET1_SPACE"]) * 1000)
RAIL_TOP = round(float(T["RAIL_HW"]) * 1000)
SQ = 300                                                          # nm


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    cell, build, out = argv[:3]
    legal = "--legal" in argv
    src = os.path.join(build, cell, cell + ".gds")
    ly = db.Layout()
    ly.read(src)
    top = ly.cell(cell)
    m1 = db.Region(top.begin_shapes_rec(ly.layer(68, 20))).merged()
    w = round(top.bbox().right)          # the rail spans the cell
    rail = db.Region(db.Box(-1000, -RAIL_TOP, w + 1000, RAIL_TOP))
    others = m1 - rail
    gap = SPACE if legal else SPACE - GRID
    y0 = RAIL_TOP + gap
    mid = (w - SQ) // 2 // GRID * GRID
    for x0 in sorted(range(0, w - SQ + 1, GRID), key=lambda x: abs(x - mid)):
        box = db.Box(x0, y0, x0 + SQ, y0 + SQ)
        if (others & db.Region(box.enlarged(SPACE - 1, SPACE - 1))).is_empty():
            break
    else:
        sys.exit(f"gds_damage: no free place for a met1 square beside the rail of {cell}")
    top.shapes(ly.layer(68, 20)).insert(box)
    lib = spec.get("library")
    os.makedirs(out, exist_ok=True)
    for d in os.listdir(build):
        if d.startswith(lib + "__") and d != cell and not os.path.lexists(os.path.join(out, d)):
            os.symlink(os.path.abspath(os.path.join(build, d)), os.path.join(out, d))
    cdir = os.path.join(out, cell)
    os.makedirs(cdir, exist_ok=True)
    lef = os.path.join(cdir, cell + ".lef")
    if not os.path.lexists(lef):
        os.symlink(os.path.abspath(os.path.join(build, cell, cell + ".lef")), lef)
    ly.write(os.path.join(cdir, cell + ".gds"))
    print(f"{cell}.gds only: met1 {SQ / 1000:.2f} um square {gap / 1000:.3f} um above the VGND rail "
          f"({'at' if legal else 'one grid step under'} met1.2 {SPACE / 1000:.2f}) at x {box.left / 1000:.3f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
