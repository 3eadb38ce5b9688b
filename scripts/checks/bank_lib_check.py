#!/usr/bin/env python3
"""Check of the bank Liberty in OpenSTA: the file reads beside the leaf
Liberty without any warning or error; every bit of bank32, bank8 and
bank8_iso has its arc A[i] -> X[i], and its arrival is the one the bank
Liberty's own tables give that bit (the bus table, or the bit's own where
bank_lib.py gave it one) at the centre of the grid, within the spec's
tolerance bank_arc (relative): what STA reads is what was characterised;
cross-bit pairs have no arc.

usage: bank_lib_check.py <leaf.lib> <bank.lib> <workdir>
"""
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "scripts", "bench"))
import libread  # noqa: E402  (the Liberty reader of scripts/bench/)
import spec  # noqa: E402

# test netlist port prefixes (tests/cases/bank/bank_sta.v): input bus, output bus -> bank
NET = {("a", "x"): "sky130_ulvls__bank32", ("b", "y"): "sky130_ulvls__bank8", ("d", "w"): "sky130_ulvls__bank8_iso"}
CROSS = 4 + 2 + 2      # cross-bit pairs bank_lib_sta.tcl asks for


def expected(lib, cell, bit, slew, load):
    """max(cell_rise, cell_fall) of the A -> X arc a bit has in the Liberty (s), at a
    point of the table's grid (the check runs STA at the grid's centre)."""
    c = lib.one("cell", cell)
    xb = c.one("bus", "X")
    own = [t for p in xb.find("pin", f"X[{bit}]") for t in p.find("timing") if t.attrs.get("related_pin") == "A"]
    t = (own or [t for t in xb.find("timing") if t.attrs.get("related_pin") == "A"])[0]
    out = []
    for e in ("cell_rise", "cell_fall"):
        i1, i2, vals = t.one(e).table()
        at = [(i, j) for i, x in enumerate(i1) for j, y in enumerate(i2)
              if math.isclose(x, slew, rel_tol=1e-9) and math.isclose(y, load, rel_tol=1e-9)]
        if not at:
            raise ValueError(f"{cell} X[{bit}] {e}: ({slew:g}, {load:g}) is not a point of its table")
        out.append(vals[at[0][0]][at[0][1]])
    return max(out) * libread.units(lib)["t"]


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    leaf, bank, work = sys.argv[1:]
    os.makedirs(work, exist_ok=True)
    lib = libread.read(bank)
    u = libread.units(lib)
    slews = [float(x) for x in spec.get("characterisation.slews")]
    loads = [float(x) for x in spec.get("characterisation.loads")]
    slew, load = slews[len(slews) // 2] / u["t"], loads[len(loads) // 2] / u["c"]   # Liberty units
    env = dict(os.environ, ULVLS_LEAFLIB=os.path.abspath(leaf), ULVLS_BANKLIB=os.path.abspath(bank),
               ULVLS_NET=os.path.join(ROOT, "tests", "cases", "bank", "bank_sta.v"),
               ULVLS_SLEW=f"{slew:g}", ULVLS_LOAD=f"{load:g}")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "bank_lib_sta.tcl")],
                       capture_output=True, text=True, env=env)
    log = p.stdout + p.stderr
    open(os.path.join(work, "sta.log"), "w").write(log)
    bad = []
    for ln in log.splitlines():
        if re.search(r"\b(Warning|Error)\b", ln):
            bad.append(f"sta: {ln.strip()}")
    arcs = dict(((a, b), v) for a, b, v in re.findall(r"^ARC (\S+) (\S+) (\S+)", log, re.M))
    row, = spec.limits("bank_lib")
    if arcs.get(("c", "z"), "none") == "none":
        bad.append("leaf arc c -> z missing")
    nbit = 0
    for (a, b), v in sorted(arcs.items()):
        if (a, b) == ("c", "z"):
            continue
        ia, ib = re.fullmatch(r"(\w)\[(\d+)\]", a), re.fullmatch(r"(\w)\[(\d+)\]", b)
        cell = NET.get((ia.group(1), ib.group(1)))
        if cell is None:
            bad.append(f"pair {a} -> {b}: no bank of the test netlist")
        elif ia.group(2) != ib.group(2):
            if v != "none":
                bad.append(f"cross-bit arc {a} -> {b} exists")
        elif v == "none":
            bad.append(f"no arc {a} -> {b}")
        else:
            nbit += 1
            want = expected(lib, cell, int(ia.group(2)), slew, load)
            ok, text = spec.gate(row, (float(v) - want) / want)
            if not ok:
                bad.append(f"{cell} arc {a} -> {b}: STA {float(v) * 1e6:.5g} us, the Liberty's table "
                           f"{want * 1e6:.5g} us: {text}")
    if nbit != 32 + 8 + 8 or len(arcs) != 1 + nbit + CROSS:
        bad.append(f"{len(arcs)} pairs reported ({nbit} bit arcs), expected {1 + 48 + CROSS} (sta rc {p.returncode})")
    for b in bad:
        print("LIB FAIL", b)
    print(f"LIB {os.path.basename(bank)} {'FAIL' if bad else 'ok'}: {len(arcs)} pairs checked at slew "
          f"{slew:g} / load {load:g} (Liberty units), {nbit} bit arcs against their tables")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
