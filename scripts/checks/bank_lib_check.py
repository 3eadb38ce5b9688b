#!/usr/bin/env python3
"""Check of the bank Liberty in OpenSTA: the file reads without any warning or
error; every bit has its arc A[i] -> X[i], with the arrival the leaf cell gets
at the same slew and load (within the spec's tolerance bank_arc, relative);
cross-bit pairs have no arc.

usage: bank_lib_check.py <leaf.lib> <bank.lib> <workdir>
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spec  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    leaf, bank, work = sys.argv[1:]
    os.makedirs(work, exist_ok=True)
    env = dict(os.environ, ULVLS_LEAFLIB=os.path.abspath(leaf), ULVLS_BANKLIB=os.path.abspath(bank),
               ULVLS_NET=os.path.join(ROOT, "tests", "cases", "bank", "bank_sta.v"))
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
    ref = arcs.get(("c", "z"))
    if ref in (None, "none"):
        bad.append("leaf arc c -> z missing")
    else:
        ref = float(ref)
        print(f"leaf A -> X arrival {ref*1e6:.4f} us (slew 1000 ns, load 6 fF)")
        if ref <= 0:   # the arcs are compared relative to it
            bad.append(f"leaf arc c -> z arrival {ref:g} s is not positive")
            ref = None
    for (a, b), v in sorted(arcs.items()):
        if (a, b) == ("c", "z"):
            continue
        same = re.sub(r"\D", "", a) == re.sub(r"\D", "", b)
        if same:
            if v == "none":
                bad.append(f"no arc {a} -> {b}")
            elif isinstance(ref, float):
                ok, text = spec.gate(row, (float(v) - ref) / ref)
                if not ok:
                    bad.append(f"arc {a} -> {b} {float(v)*1e6:.4f} us differs from the leaf: {text}")
        elif v != "none":
            bad.append(f"cross-bit arc {a} -> {b} exists")
    n = sum(1 for (a, b) in arcs if (a, b) != ("c", "z"))
    if n != 32 + 8 + 4 + 2:
        bad.append(f"{n} arcs reported, expected 46 (sta rc {p.returncode})")
    for b in bad:
        print("LIB FAIL", b)
    print(f"LIB {os.path.basename(bank)} {'FAIL' if bad else 'ok'}: {n} pairs checked")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
