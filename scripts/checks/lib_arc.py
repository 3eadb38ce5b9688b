#!/usr/bin/env python3
"""Re-simulate one A->X arc of a cell off the table grid and compare with the Liberty.

usage: lib_arc.py <liberty-file> <cell> <rc.spice> <outdir>

The corner comes from the library name sky130_ulvls__<corner> (cross-checked
against the file's operating_conditions and nom_voltage and the spec).
Point checked: input slew and load each 3/4 of the way (linear) from table
index 1 to index 2 (0-based; with the 5-point indices that is between the
second and the centre entry), so it lies on no index line and at no table
edge. The table value there is the bilinear interpolation (as STA does) of
entries [1][1], [1][2], [2][1], [2][2]; the centre entry [2][2] carries
weight 0.5625, so halving it alone moves the interpolated value by 28 %
(halving all four by 50 %): either fails the 10 % bound.
A fresh ngspice run (scripts/char/char_cell.py's bench, one copy of the cell
at that slew and load, finer max step than the characterisation) gives
cell_rise, cell_fall, rise_transition, fall_transition; the relative error of
each against the interpolated value is compared with the spec (check lib_arc,
tolerance liberty_resim). Exit 1 otherwise.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "char"))
sys.path.insert(0, os.path.join(HERE, "..", "sim"))
import char_cell  # noqa: E402
import libfmt  # noqa: E402
import spice  # noqa: E402

FRAC = 0.75          # position between index 1 and index 2 (linear)
KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TMAX = "20n"         # characterisation runs at 100n



def largest_transition(tables):
    """The largest X transition of an arc's rise and fall transition tables
    ({entry: (index_1, index_2, rows)}; scripts/checks/extremes.py)."""
    return max(v for k in ("rise_transition", "fall_transition") for row in tables[k][2] for v in row)

def block(text, start):
    """Text of the {...} group opening at or after start."""
    i, j = libfmt.brace_span(text, start)
    return text[i + 1:j]


def nums(s):
    return [float(x) for x in re.split(r"[,\s\\]+", s.replace('"', " ").strip()) if x]


def parse(lib, cell):
    text = re.sub(r"/\*.*?\*/", "", open(lib).read(), flags=re.S)
    m = re.search(r'library\s*\(\s*"?([\w.]+)"?\s*\)', text)
    if not m:
        sys.exit(f"ARC FAIL no library group in {lib}")
    name = m.group(1)
    corner = name.split("__", 1)[1] if "__" in name else None
    corners = spice.corners()
    if corner not in corners:
        sys.exit(f"ARC FAIL library {name}: no corner of the spec ({list(corners)}) in its name")
    oc = re.search(r'operating_conditions\s*\(\s*"?([\w.]+)"?\s*\)', text)
    nv = re.search(r"nom_voltage\s*:\s*([0-9.eE+-]+)", text)
    if not oc or oc.group(1) != corner or not nv or abs(float(nv.group(1)) - corners[corner]["vddh"]) > 1e-6:
        sys.exit(f"ARC FAIL library {name}: operating_conditions/nom_voltage disagree with corner {corner}")
    unit = re.search(r'time_unit\s*:\s*"1([munp]?s)"', text)
    cunit = re.search(r'capacitive_load_unit\s*\(\s*1(?:\.0*)?\s*,\s*"?(\w+)"?\s*\)', text)
    tscale = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12}[unit.group(1)]
    cscale = {"pf": 1e-12, "ff": 1e-15}[cunit.group(1).lower()]
    cm = re.search(r'cell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text)
    if not cm:
        sys.exit(f"ARC FAIL no cell {cell} in {lib}")
    cb = block(text, cm.end())
    tables = None
    for tm in re.finditer(r"timing\s*\(\s*\)", cb):
        tb = block(cb, tm.end())
        if re.search(r'related_pin\s*:\s*"?A"?\s*;', tb):
            tables = {}
            for k in KEYS:
                km = re.search(r"\b%s\s*\(" % k, tb)
                if not km:
                    sys.exit(f"ARC FAIL {cell}: no {k} table in the A->X arc")
                g = block(tb, km.end())
                i1 = nums(re.search(r"index_1\s*\((.*?)\)", g, re.S).group(1))
                i2 = nums(re.search(r"index_2\s*\((.*?)\)", g, re.S).group(1))
                vals = nums(re.search(r"values\s*\((.*?)\)", g, re.S).group(1))
                if len(vals) != len(i1) * len(i2):
                    sys.exit(f"ARC FAIL {cell} {k}: {len(vals)} values for {len(i1)}x{len(i2)} indices")
                tables[k] = (i1, i2, [vals[i * len(i2):(i + 1) * len(i2)] for i in range(len(i1))])
            break
    if tables is None:
        sys.exit(f"ARC FAIL {cell}: no timing arc related to pin A in {lib}")
    return corner, tscale, cscale, tables


def main():
    lib, cell, rc, outdir = sys.argv[1:5]
    spice.pdk_root()
    corner, ts, cs, tables = parse(lib, cell)
    i1, i2, _ = tables["cell_rise"]
    if len(i1) < 4 or len(i2) < 4:
        sys.exit(f"ARC FAIL {cell}: tables of {len(i1)}x{len(i2)} have no interior cell away from the edges")
    s = i1[1] + FRAC * (i1[2] - i1[1])
    c = i2[1] + FRAC * (i2[2] - i2[1])
    interp = {}
    for k, (a1, a2, v) in tables.items():
        if a1 != i1 or a2 != i2:
            sys.exit(f"ARC FAIL {cell}: {k} indices differ from cell_rise")
        interp[k] = ((1 - FRAC) * (1 - FRAC) * v[1][1] + (1 - FRAC) * FRAC * v[1][2]
                     + FRAC * (1 - FRAC) * v[2][1] + FRAC * FRAC * v[2][2])
    pins = spice.subckt_ports(rc, cell, "ARC FAIL")
    fixed = {"SLEEP": "0"} if "SLEEP" in pins else {}
    settle = char_cell.SETTLE[spice.spec.corner(corner)["model"]]
    rows = {r["metric"]: r for r in spice.spec.limits("lib_arc", cell, corner)}
    if set(rows) != set(KEYS):
        sys.exit(f"ARC FAIL {cell} {corner}: the spec's lib_arc limits cover {sorted(rows)}, not {list(KEYS)}")
    copies, _ = char_cell.run_slew(cell, pins, rc, corner, os.path.join(outdir, f"arc_{corner}"), s * ts,
                                   [c * cs], settle, TMAX, fixed=fixed)
    sim = copies[0]
    # the largest X transition the Liberty ships for this arc (a figure of the unmet list)
    xt = largest_transition(tables)
    spice.spec.record(f"x_transition_max/{cell}/{corner}", xt * ts * 1e9, "ns", "lib_arc")
    fail = False
    print(f"ARC {cell} {corner}: slew {s:.5g} x {ts:g} s, load {c:.5g} x {cs:g} F "
          f"(3/4 from index 1 to 2; entries [1..2][1..2] of {os.path.basename(lib)})")
    for k in KEYS:
        got = sim[k] / ts
        err = (got - interp[k]) / interp[k]
        ok, text = spice.spec.gate(rows[k], err)
        fail |= not ok
        print(f"ARC {cell} {corner} {k}: simulated {got:.5g} table {interp[k]:.5g} "
              f"({err * 100:+.1f} %) {'ok' if ok else 'FAIL ' + text}")
    sys.exit(1 if fail else 0)


if __name__ == "__main__":
    main()
