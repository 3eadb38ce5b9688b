#!/usr/bin/env python3
"""Port order of the two netlists an LVS compares. netgen pairs top-level pins
by name, so it never compares the order of the .subckt lines; every user of
a shipped SPICE netlist (a testbench, an instance connected by position, the
release archive) connects by that order. Metric port_order: the number of
positions at which the layout's and the schematic's port lists differ (their
length difference counted too), judged by the spec's rows of check lvs_ports.

usage: lvs_ports.py <cell> <layout.spice> <schematic.spice>
Prints "LVS <cell> ports in order (<n> ports)" or "LVS <cell> FAIL port
order ...: layout [...] schematic [...]"; exit 1 on FAIL.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402


def ports(path, cell):
    """The port list of .subckt cell (continuation lines joined), or None."""
    for line in open(path).read().replace("\n+", " ").splitlines():
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == cell:
            return [p for p in t[2:] if "=" not in p]     # parameters are not ports
    return None


def port_order(lay, sch):
    """Positions at which two port lists differ, plus their length difference."""
    return sum(a != b for a, b in zip(lay, sch)) + abs(len(lay) - len(sch))


def verdict(cell, lay, sch):
    if lay is None or sch is None:
        m = None
    else:
        m = port_order(lay, sch)
    broken = [t for ok, t in (spec.gate(r, m) for r in spec.limits("lvs_ports", cell)) if not ok]
    if broken:
        return False, (f"LVS {cell} FAIL {'; '.join(broken)}: layout [{' '.join(lay or ['no .subckt'])}] "
                       f"schematic [{' '.join(sch or ['no .subckt'])}]")
    return True, f"LVS {cell} ports in order ({len(lay)} ports)"


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    cell, lay, sch = argv
    ok, line = verdict(cell, ports(lay, cell), ports(sch, cell))
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
