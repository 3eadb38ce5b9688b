#!/usr/bin/env python3
"""Damaged copies for the spec stage: each changes one value in use by the
smallest amount the issue names, so that scripts/checks/spec_use.py must
reject the copy.

usage: spec_damage.py <kind> <in> <out>
  period   SDC: the clock period one unit (1 ns) longer
  vmap     Liberty: voltage_map VDDL 10 mV higher
  derate   write_sdc file: the late timing derate 0.01 larger
  templib  Liberty: nom_temperature and operating temperature 1 C higher
  tempdeck SPICE deck: .temp 1 C higher
  rcswap   block STA corners.txt: parasitic corner and SPEF of the first two library corners swapped
Exit 1 when the change finds nothing to change (the copy would not be damaged).
"""
import re
import sys


def bump(pattern, delta, fmt, count=1, flags=0):
    return lambda t: re.sub(pattern, lambda m: m.group(1) + fmt % (float(m.group(2)) + delta), t,
                            count=count, flags=flags)


def rcswap(t):
    lines = t.splitlines()
    idx = [k for k, line in enumerate(lines) if line.startswith("corner ")][:2]
    if len(idx) < 2:
        return t
    a, b = (lines[k].split() for k in idx)
    # corner <name> rc <rc> spef <file> ...
    a[3], b[3], a[5], b[5] = b[3], a[3], b[5], a[5]
    lines[idx[0]], lines[idx[1]] = " ".join(a), " ".join(b)
    return "\n".join(lines) + "\n"


KINDS = {
    "period": bump(r"(-period )([0-9.]+)", 1.0, "%.4f"),
    "vmap": bump(r'(voltage_map \("VDDL", )([0-9.]+)', 0.01, "%g"),
    "derate": bump(r"(set_timing_derate -late )([0-9.]+)", 0.01, "%.4f"),
    "templib": bump(r"((?:nom_)?temperature : )([-0-9.]+)", 1.0, "%g", count=0),
    "tempdeck": bump(r"^(\.temp )([-0-9.]+)", 1.0, "%g", flags=re.M),
    "rcswap": rcswap,
}


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in KINDS:
        sys.exit(__doc__)
    kind, src, dst = sys.argv[1:]
    text = open(src).read()
    new = KINDS[kind](text)
    if new == text:
        sys.exit(f"spec_damage: {kind} found nothing to change in {src}")
    open(dst, "w").write(new)


if __name__ == "__main__":
    main()
