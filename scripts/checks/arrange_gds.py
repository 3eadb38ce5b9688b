#!/usr/bin/env python3
"""Arrangements of cells abutted as a placer abuts them, built from each cell's
own GDS (the file the block's final GDS merge instantiates), flattened, nothing
re-generated: what reaches the mask. Magic's own GDS output of an assembled
row grows and bridges implants across small gaps between neighbours (the kit
tech's LVTN "bridge 380 380"), so a row assembled in Magic and streamed out by
Magic hides the spacing errors a merged block GDS has.

usage: arrange_gds.py <arrangements.txt> <outdir> --lib-gds DIR [--kit-gds FILE]
  arrangements.txt: one arrangement a line, "name: cell@x,y,orient ..." (x, y
    in um; '#' starts a comment). "lib:<n>" is the library cell <LIB>__<n>,
    "kit:<n>" the kit cell sky130_fd_sc_hd__<n>, a full name is taken as it is.
    R0: the cell's origin (lower-left of its LEF SIZE box) at x,y.
    MX: mirrored about the x axis with its top edge at y (it occupies
    [y - height, y]).
  --lib-gds DIR: library cell <c> is read from DIR/<c>/<c>.gds (the build tree).
  --kit-gds FILE: the kit's hd GDS (default $PDK_ROOT/sky130A/libs.ref/...).
Writes <outdir>/<name>.gds, one flat top cell <name>, and prints one line
"ARRANGED <name> <cells placed>" per arrangement. Exit 2 with one line on a
bad line, an unknown cell or a missing GDS; nothing is left half-written.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spec  # noqa: E402

KIT_PREFIX = "sky130_fd_sc_hd__"
ORIENTS = ("R0", "MX")


class ArrangeError(Exception):
    pass


def parse(path):
    """[(name, [(cell, x, y, orient), ...]), ...] of an arrangements file."""
    lib = spec.get("library")
    out, seen = [], set()
    with open(path) as fh:
        for k, line in enumerate(fh, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            m = re.fullmatch(r"([A-Za-z0-9_.-]+):\s*(.+)", line)
            if not m:
                raise ArrangeError(f"{path}:{k}: not 'name: cell@x,y,orient ...'")
            name, items = m.group(1), m.group(2).split()
            if name in seen:
                raise ArrangeError(f"{path}:{k}: arrangement '{name}' given twice")
            seen.add(name)
            placed = []
            for it in items:
                mi = re.fullmatch(r"([A-Za-z0-9_:]+)@(-?[0-9.]+),(-?[0-9.]+),(\w+)", it)
                if not mi or mi.group(4) not in ORIENTS:
                    raise ArrangeError(f"{path}:{k}: bad placement '{it}' (cell@x,y,R0|MX)")
                cell = mi.group(1)
                if cell.startswith("lib:"):
                    cell = f"{lib}__{cell[4:]}"
                elif cell.startswith("kit:"):
                    cell = KIT_PREFIX + cell[4:]
                placed.append((cell, float(mi.group(2)), float(mi.group(3)), mi.group(4)))
            out.append((name, placed))
    if not out:
        raise ArrangeError(f"{path}: no arrangement")
    return out


def build(arrangements, outdir, lib_gds, kit_gds):
    import klayout.db as db
    sources = {}          # gds path -> Layout

    def source(cell):
        if cell.startswith(KIT_PREFIX):
            path = kit_gds
        else:
            path = os.path.join(lib_gds, cell, cell + ".gds")
        if not os.path.isfile(path):
            raise ArrangeError(f"no GDS for {cell}: {path}")
        if path not in sources:
            ly = db.Layout()
            ly.read(path)
            sources[path] = ly
        ly = sources[path]
        c = ly.cell(cell)
        if c is None:
            raise ArrangeError(f"cell {cell} not in {path}")
        return ly, c

    os.makedirs(outdir, exist_ok=True)
    for name, placed in arrangements:
        target = db.Layout()
        target.dbu = 0.001
        top = target.create_cell(name)
        copies = {}
        for cell, x, y, orient in placed:
            if cell not in copies:
                ly, c = source(cell)
                if abs(ly.dbu - target.dbu) > 1e-12:
                    raise ArrangeError(f"{cell}: database unit {ly.dbu}, expected {target.dbu}")
                tc = target.create_cell(cell)
                tc.copy_tree(c)
                copies[cell] = tc.cell_index()
            # KLayout's mirror flag mirrors about the x axis (y -> -y), before the shift
            t = db.Trans(0, orient == "MX", round(x / target.dbu), round(y / target.dbu))
            top.insert(db.CellInstArray(copies[cell], t))
        top.flatten(-1, True)
        path = os.path.join(outdir, name + ".gds")
        tmp = path + ".tmp.gds"
        target.write(tmp)
        os.replace(tmp, path)
        print(f"ARRANGED {name} {len(placed)}")


def main(argv):
    if len(argv) < 2 or "--lib-gds" not in argv:
        sys.exit(__doc__)
    src, outdir = argv[0], argv[1]
    lib_gds = argv[argv.index("--lib-gds") + 1]
    pdk = os.environ.get("PDK_ROOT")
    kit_default = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds") if pdk else None
    kit_gds = argv[argv.index("--kit-gds") + 1] if "--kit-gds" in argv else kit_default
    try:
        if not kit_gds:
            raise ArrangeError("PDK_ROOT is not set (path holding sky130A)")
        build(parse(src), outdir, lib_gds, kit_gds)
    except (ArrangeError, OSError) as e:
        print(f"arrange_gds: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
