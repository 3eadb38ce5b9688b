#!/usr/bin/env python3
"""Assemble the library LEF from the per-cell LEFs that Magic wrote.

Adds the library's own double-height SITE and merges the PORTs of a pin into
one PORT on routing layers (one PORT per pin: both VGND rails are one PORT
with two RECTs); li1 of a pin goes to OBS (see merge_ports).
usage: lef_assemble.py <tech.tcl> <out.lef> <cell.lef>...
"""
import re
import sys


def tech(path):
    """Values of tech/tech.tcl's "set NAME value" lines: a word, or the text
    inside braces for a list ({a b} -> "a b")."""
    vals = {}
    for line in open(path):
        m = re.match(r"\s*set\s+(\w+)\s+(\{[^}]*\}|[^\s;#]+)", line)
        if m:
            vals[m.group(1)] = m.group(2).strip("{}")
    return vals


def macro_text(path):
    text = open(path).read()
    m = re.search(r"^MACRO .*?^END \S+\s*$", text, re.S | re.M)
    if not m:
        sys.exit(f"lef_assemble: no MACRO in {path}")
    return merge_ports(m.group(0))


ROUTE = ("met1", "met2", "met3", "met4", "met5")


def layered(rects):
    """LEF geometry lines for (layer, "RECT ... ;") pairs: a LAYER line each
    time the layer changes."""
    out, last = [], None
    for lay, r in rects:
        if lay != last:
            out.append(f"      LAYER {lay} ;")
            last = lay
        out.append(f"        {r}")
    return out


def merge_ports(macro):
    """One PORT per pin, on routing layers only. Magic's LEF (written without
    -hide) puts every shape connected to a pin into its PORT, li1 included; a
    router that sees li1 in a pin drops its own mcon on it, next to the cell's
    mcons (ct.1/ct.2 in the routed block). So li1 rects of a pin move to OBS
    (the router must still avoid them) and well shapes of a supply pin are
    dropped; a pin with no routing-layer shape (VPB, VNB) keeps its wells."""
    out, obs = [], []
    lines = macro.splitlines()
    i = 0
    while i < len(lines):
        s = lines[i].strip()
        if s.startswith("PIN "):
            name = s.split()[1]
            head, rects, layer = [lines[i]], [], None
            i += 1
            while lines[i].strip() != f"END {name}":
                t = lines[i].strip()
                if t.startswith("LAYER "):
                    layer = t.split()[1]
                elif t.startswith(("RECT", "POLYGON")):
                    rects.append((layer, lines[i].strip()))
                elif t not in ("PORT", "END"):
                    head.append(lines[i])
                i += 1
            keep = [r for r in rects if r[0] in ROUTE] or rects
            obs += [r for r in rects if r[0] == "li1" and r not in keep]
            out += head + ["    PORT"] + layered(keep) + ["    END", lines[i]]
        elif s == "OBS":
            i += 1
            layer = None
            while lines[i].strip() != "END":
                t = lines[i].strip()
                if t.startswith("LAYER "):
                    layer = t.split()[1]
                elif t:
                    obs.append((layer, t))
                i += 1
        elif s.startswith("END ") and s.split()[1] == macro.split()[1]:
            if obs:
                out += ["  OBS"] + layered(obs) + ["  END"]
            out.append(lines[i])
        else:
            out.append(lines[i])
        i += 1
    return "\n".join(out)


def main():
    t = tech(sys.argv[1])
    out = sys.argv[2]
    parts = [
        "VERSION 5.7 ;",
        '  DIVIDERCHAR "/" ;',
        '  BUSBITCHARS "[]" ;',
        "",
        f"SITE {t['SITE']}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {float(t['SITE_W']):.3f} BY {float(t['CELL_H']):.3f} ;",
        f"END {t['SITE']}",
        "",
    ]
    for f in sys.argv[3:]:
        parts += [macro_text(f), ""]
    parts.append("END LIBRARY")
    tmp = out + ".tmp"
    with open(tmp, "w") as fh:
        fh.write("\n".join(parts) + "\n")
    import os
    os.replace(tmp, out)


if __name__ == "__main__":
    main()
