#!/usr/bin/env python3
"""Assemble the library LEF from the per-cell LEFs that Magic wrote.

Adds the library's own double-height SITE and merges the PORTs of a pin into
one PORT (one PORT per pin: both VGND rails are one PORT with two RECTs).
usage: lef_assemble.py <tech.tcl> <out.lef> <cell.lef>...
"""
import re
import sys


def tech(path):
    vals = {}
    for line in open(path):
        m = re.match(r"\s*set\s+(\w+)\s+([^\s;#]+)", line)
        if m:
            vals[m.group(1)] = m.group(2)
    return vals


def macro_text(path):
    text = open(path).read()
    m = re.search(r"^MACRO .*?^END \S+\s*$", text, re.S | re.M)
    if not m:
        sys.exit(f"lef_assemble: no MACRO in {path}")
    return merge_ports(m.group(0))


def merge_ports(macro):
    out, in_pin, seen_port = [], False, False
    lines = macro.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        s = line.strip()
        if s.startswith("PIN "):
            in_pin, seen_port = True, False
        elif s.startswith("END ") and in_pin and s != "END":
            in_pin = False
        if in_pin and s == "PORT":
            if seen_port:       # drop a later "END / PORT" pair: same PORT continues
                out.pop()       # the "END" of the previous PORT
                i += 1
                continue
            seen_port = True
        out.append(line)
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
