#!/usr/bin/env python3
"""Build one damaged copy of a built cell, from the real build output.

usage: gen.py <kind> <cell> <build-dir> <outdir>
kinds:
  m1space   two met1 shapes at the closest facing gap: one grows so the gap is
            one grid step (0.005 um) under met1.2 (0.14 um)
  polyspace the same for poly against poly.2 (0.21 um), away from diff
  m1width   a new met1 strip one grid step narrower than met1.1 (0.14 um),
            1 um long, in free space of the cell
  m1enc     a new li1 / mcon / met1 stack in free space whose met1 encloses the
            mcon one grid step short of met1.4 (0.03 um) on one side (0.06 on
            the others, so met1.5 holds)
  <kind>_legal  (for the four above) the same edit one grid step on the legal
            side: the gap, width or enclosure exactly at the rule
  nocon     erase the only mcon joining a labelled met1 net to its li1 (the
            connectivity of li1/met1/met2/poly/diff is traced to be sure the
            removal splits a net that reaches a device)
  swap      swap the names of two port labels: A<->SLEEP (iso cell), A<->X
            (other shifters), HI<->LO (tie)
  clean     no damage (the control, run through the same pipeline)
The geometry is found with KLayout on build/<cell>/<cell>.gds; the damage is
applied by Magic to a copy of build/<cell>/<cell>.mag (edit.tcl, sourced by
scripts/mutate/mutant.tcl), so the checks see Magic's own representation.
Writes <outdir>/<cell>.mag, <outdir>/edit.tcl, <outdir>/what.txt; exit 3 when
the kind does not apply to the cell (nothing to damage), 1 on error.
"""
import os
import re
import shutil
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))
from lef_check import texts  # noqa: E402  (labels of the given layers, with positions)

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spec  # noqa: E402
from lef_assemble import tech  # noqa: E402  (the reader of tech/tech.tcl)

_T = tech(os.path.join(ROOT, "tech", "tech.tcl"))


def nm(name):
    """A rule value of tech/tech.tcl (um) in nm."""
    return round(float(_T[name]) * 1000)


# one grid step (the spec's geometry step; Magic's internal unit is the same 5 nm)
GRID = round(float(spec.get("steps.geometry.abs")) * 1000)
RULE = {"m1space": ((68, 20), nm("MET1_SPACE"), "met1.2"), "polyspace": ((66, 20), nm("POLY_SPACE"), "poly.2")}
# new shapes in free space: met1.1 width, met1.4 mcon enclosure
M1_WIDTH, M1_SPACE, M1_ENC, M1_ENC2, MCON, LI_SPACE = (nm(k) for k in (
    "MET1_WIDTH", "MET1_SPACE", "MET1_ENC", "MET1_ENC2", "MCON", "LI_SPACE"))
SWAPS = [("A", "SLEEP"), ("A", "X"), ("HI", "LO")]
MAXGAP = 1000     # nm: a gap wider than this is not "at minimum spacing"


def region(layout, top, ld):
    li = layout.find_layer(*ld)
    return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()


MAGIC_UNIT = 5    # nm per Magic internal unit (the kit's Magic technology)


def mi(v):
    """nm -> Magic internal units."""
    assert v % MAGIC_UNIT == 0, f"{v} nm is off Magic's {MAGIC_UNIT} nm unit"
    return v // MAGIC_UNIT


def spacing(kind, layout, top, legal=False):
    """Grow a shape towards its closest facing neighbour: gap one grid step under
    the rule, or (legal) exactly at it."""
    ld, rule, name = RULE[kind]
    cut = 0 if legal else GRID
    reg = region(layout, top, ld)
    avoid = region(layout, top, (65, 20)) + region(layout, top, (65, 44)) if kind == "polyspace" else db.Region()
    pairs = reg.isolated_check(MAXGAP, False, db.Metrics.Projection)
    best = None
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        # Manhattan, facing, parallel edges only
        if e1.dx() == 0 and e2.dx() == 0:
            lo, hi = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y)), min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
            d = abs(e1.p1.x - e2.p1.x)
            grow = d - (rule - cut)
            x0 = e1.p1.x if e2.p1.x > e1.p1.x else e1.p1.x - grow
            box = db.Box(x0, lo, x0 + grow, hi)
        elif e1.dy() == 0 and e2.dy() == 0:
            lo, hi = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x)), min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
            d = abs(e1.p1.y - e2.p1.y)
            grow = d - (rule - cut)
            y0 = e1.p1.y if e2.p1.y > e1.p1.y else e1.p1.y - grow
            box = db.Box(lo, y0, hi, y0 + grow)
        else:
            continue
        # the grown strip must be wide enough not to be a width error itself,
        # lie in empty space and (poly) keep off diff so no device is made
        if d < rule or hi - lo < rule or grow <= 0:
            continue
        r = db.Region(box)
        if not (r & reg).is_empty() or not (r.sized(rule) & avoid).is_empty():
            continue
        key = (d, -(hi - lo), box.left, box.bottom)
        if best is None or key < best[0]:
            best = (key, box, d)
    if best is None:
        return None
    _, b, d = best
    layer = {"m1space": "metal1", "polyspace": "poly"}[kind]
    edit = f"box {mi(b.left)}i {mi(b.bottom)}i {mi(b.right)}i {mi(b.top)}i\npaint {layer}\n"
    what = (f"{name}: gap {d/1000:.3f} um at ({b.left/1000:.3f},{b.bottom/1000:.3f}) cut to "
            f"{(rule-cut)/1000:.3f} um (rule {rule/1000:.3f})")
    return edit, what


def free_spot(layout, top, boxes):
    """Lower-left offset (nm, on the grid) at which every (layer, box, clearance)
    of a new structure keeps its clearance from the cell's shapes on that layer,
    inside the cell's abutment box (rails included); None if there is none."""
    bb = top.bbox()
    regs = {ld: region(layout, top, ld) for ld, _, _ in boxes}
    w = max(b.right for _, b, _ in boxes)
    h = max(b.top for _, b, _ in boxes)
    for y in range(bb.bottom + 300, bb.top - 300 - h, 50):
        for x in range(bb.left + 300, bb.right - 300 - w, 50):
            if all((regs[ld] & db.Region(b.moved(x, y).enlarged(c, c))).is_empty() for ld, b, c in boxes):
                return x, y
    return None


def m1width(layout, top, legal=False):
    w = M1_WIDTH - (0 if legal else GRID)
    strip = db.Box(0, 0, w, 1000)
    at = free_spot(layout, top, [((68, 20), strip, M1_SPACE + 10)])
    if at is None:
        return None
    b = strip.moved(*at)
    edit = f"box {mi(b.left)}i {mi(b.bottom)}i {mi(b.right)}i {mi(b.top)}i\npaint metal1\n"
    return edit, (f"met1.1: new met1 strip {w/1000:.3f} x 1.000 um at ({b.left/1000:.3f},{b.bottom/1000:.3f}) "
                  f"(rule {M1_WIDTH/1000:.3f})")


def m1enc(layout, top, legal=False):
    e = M1_ENC - (0 if legal else GRID)
    # mcon at (e, M1_ENC2); met1 encloses it by e on the left, 0.06 top and bottom, 0.30 right (area)
    con = db.Box(e, M1_ENC2, e + MCON, M1_ENC2 + MCON)
    m1 = db.Box(0, 0, e + MCON + 300, MCON + 2 * M1_ENC2)
    li = db.Box(e, M1_ENC2, e + MCON + 230, M1_ENC2 + MCON)
    at = free_spot(layout, top, [((68, 20), m1, M1_SPACE + 10), ((67, 20), li, LI_SPACE + 10),
                                 ((67, 44), con, 200), ((66, 44), li, 200)])
    if at is None:
        return None
    edit = ""
    for layer, b in (("locali", li), ("metal1", m1), ("mcon", con)):
        b = b.moved(*at)
        edit += f"box {mi(b.left)}i {mi(b.bottom)}i {mi(b.right)}i {mi(b.top)}i\npaint {layer}\n"
    c = con.moved(*at)
    return edit, (f"met1.4: new li1/mcon/met1 stack at ({c.left/1000:.3f},{c.bottom/1000:.3f}), met1 enclosure "
                  f"of the mcon {e/1000:.3f} um on one side (rule {M1_ENC/1000:.3f})")


class UF:
    def __init__(self):
        self.p = {}

    def find(self, a):
        self.p.setdefault(a, a)
        while self.p[a] != a:
            self.p[a] = self.p[self.p[a]]
            a = self.p[a]
        return a

    def join(self, a, b):
        self.p[self.find(a)] = self.find(b)


def nocon(layout, top):
    poly = region(layout, top, (66, 20))
    diff = (region(layout, top, (65, 20)) - poly).merged()   # source/drain pieces, split by gates
    layers = {"li1": region(layout, top, (67, 20)), "met1": region(layout, top, (68, 20)),
              "met2": region(layout, top, (69, 20)), "poly": poly, "diff": diff}
    polys = {k: list(v.each()) for k, v in layers.items()}
    cuts = [("mcon", (67, 44), "li1", "met1"), ("via", (68, 44), "met1", "met2"),
            ("licon", (66, 44), "li1", "poly"), ("licon", (66, 44), "li1", "diff")]

    def touching(layer, shape):
        r = db.Region(shape)
        return [i for i, p in enumerate(polys[layer]) if not (db.Region(p) & r).is_empty()]

    links = []   # (cut name, cut polygon, node a, node b)
    for name, ld, la, lb in cuts:
        for c in region(layout, top, ld).each():
            for a in touching(la, c):
                for b in touching(lb, c):
                    links.append((name, c, (la, a), (lb, b)))
    labels = {}
    for layer, ld in (("li1", (67, 5)), ("met1", (68, 5)), ("met2", (69, 5))):
        for n, p in texts(layout, top, [ld]):
            for i, pg in enumerate(polys[layer]):
                if pg.inside(p):
                    labels.setdefault((layer, i), set()).add(n)
    gates = region(layout, top, (66, 20)) & region(layout, top, (65, 20))

    def device_node(node):
        layer, i = node
        return layer == "diff" or (layer == "poly" and not (db.Region(polys["poly"][i]) & gates).is_empty())

    def comps(skip):
        uf = UF()
        for k, (_, _, a, b) in enumerate(links):
            if k != skip:
                uf.join(a, b)
        return uf

    found = []
    for k, (name, c, a, b) in enumerate(links):
        if name != "mcon":
            continue
        uf = comps(k)
        if uf.find(a) == uf.find(b):
            continue   # another path joins the two sides: not a single contact
        nodes = {n for l in polys for n in ((l, i) for i in range(len(polys[l])))}
        side = {}
        for n in nodes:
            side.setdefault(uf.find(n), []).append(n)
        sa, sb = side.get(uf.find(a), [a]), side.get(uf.find(b), [b])
        names = set().union(*(labels.get(n, set()) for n in sa + sb))
        if not any(device_node(n) for n in sa + sb):
            continue
        if not names:
            continue
        # prefer a signal pin's contact (A first), then any labelled node
        pri = 0 if "A" in names else 1 if names & {"X", "SLEEP", "HI", "LO"} else 2
        bb = c.bbox()
        found.append((pri, bb.left, bb.bottom, bb, sorted(names)))
    if not found:
        return None
    _, _, _, b, names = min(found)
    # erase the cut and put back the li1 and met1 it stood on, so only the via goes
    edit = (f"box {mi(b.left)}i {mi(b.bottom)}i {mi(b.right)}i {mi(b.top)}i\n"
            "erase mcon\npaint locali\npaint metal1\n")
    what = f"single mcon of net {'/'.join(names)} at ({b.left/1000:.3f},{b.bottom/1000:.3f}) removed"
    return edit, what


def swap(mag_text):
    names = set(re.findall(r"^rlabel \S+ (?:-?\d+ ){4}\d+ (\S+)$", mag_text, re.M))
    for a, b in SWAPS:
        if a in names and b in names:
            def sub(m):
                return m.group(1) + {a: b, b: a}[m.group(2)]
            text = re.sub(rf"^(rlabel \S+ (?:-?\d+ ){{4}}\d+ )({a}|{b})$", sub, mag_text, flags=re.M)
            return text, f"port labels {a} and {b} swapped"
    return None


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    kind, cell, build, out = sys.argv[1:]
    gds, mag = f"{build}/{cell}/{cell}.gds", f"{build}/{cell}/{cell}.mag"
    for f in (gds, mag):
        if not os.path.isfile(f):
            sys.exit(f"gen: missing {f} (build the cell first)")
    os.makedirs(out, exist_ok=True)
    text = open(mag).read()
    if "\nuse " in text:
        sys.exit(f"gen: {cell} has subcells; the mutants expect a flat leaf cell")
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if abs(layout.dbu - 0.001) > 1e-9:
        sys.exit(f"gen: {gds} dbu {layout.dbu}, expected 0.001")
    edit, what = "", "no damage (control)"
    base = kind[:-len("_legal")] if kind.endswith("_legal") else kind
    legal = base != kind
    if base in RULE:
        r = spacing(base, layout, top, legal)
    elif base in ("m1width", "m1enc"):
        r = {"m1width": m1width, "m1enc": m1enc}[base](layout, top, legal)
    elif kind == "nocon":
        r = nocon(layout, top)
    elif kind == "swap":
        r = swap(text)
        if r:
            text, what = r
            r = ("", what)
    elif kind == "clean":
        r = (edit, what)
    else:
        sys.exit(f"gen: unknown kind {kind}")
    if r is None:
        print(f"GEN {kind} {cell} n/a: nothing of this kind in the cell")
        sys.exit(3)
    edit, what = r
    with open(f"{out}/{cell}.mag", "w") as f:
        f.write(text)
    with open(f"{out}/edit.tcl", "w") as f:
        f.write(edit)
    with open(f"{out}/what.txt", "w") as f:
        f.write(what + "\n")
    print(f"GEN {kind} {cell}: {what}")


if __name__ == "__main__":
    main()
