#!/usr/bin/env python3
"""Assemble the Liberty file of one corner from per-cell fragments.

usage: lib_assemble.py <corner> <out.lib> <build/<cell>/char/<corner>.json ...>
(the area of each cell comes from build/<cell>/<cell>.lef)
Each fragment is the JSON written by char_cell.py (numbers already rounded);
libfmt.py formats it. The table templates of the header are taken from the
fragments (every shifter must share them).
"""
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import libfmt  # noqa: E402


def area(lef, cell):
    """Cell area (um^2) from the cell's LEF (written from its layout)."""
    m = re.search(r"MACRO %s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)" % re.escape(cell), open(lef).read(), re.S)
    if not m:
        sys.exit(f"lib_assemble: no MACRO {cell} with SIZE in {lef}")
    return float(m.group(1)) * float(m.group(2))


def main():
    corner, out, frags = sys.argv[1], sys.argv[2], sys.argv[3:]
    idx = set()
    cells = []
    for f in frags:
        d = json.load(open(f))
        # build/<cell>/char/<corner>.json -> build/<cell>/<cell>.lef
        d["area"] = area(os.path.join(os.path.dirname(os.path.dirname(f)), d["cell"] + ".lef"), d["cell"])
        cells.append(d)
        if d["corner"] != corner:
            sys.exit(f"lib_assemble: {f} is corner {d['corner']}, not {corner}")
        if d["kind"] == "shifter":
            idx.add((tuple(d["slews"]), tuple(d["loads"]), tuple(d.get("sleep_slews", ()))))
    grids = {(s, l) for s, l, _ in idx}
    sleeps = {ss for _, _, ss in idx if ss}
    if len(grids) != 1 or len(sleeps) > 1:
        sys.exit(f"lib_assemble: shifters disagree on table indices: {sorted(idx)}")
    (slews, loads), = grids
    sleep = sleeps.pop() if sleeps else slews
    text = libfmt.header(corner, slews, loads, sleep)
    for d in cells:
        text += libfmt.cell_group(d)
    text += "}\n"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as fh:
        fh.write(text)


if __name__ == "__main__":
    main()
