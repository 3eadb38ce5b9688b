#!/usr/bin/env python3
"""Low-VDDL margin of the shifters on the Magic R+C netlists, at every corner of
run "vmin" in spec/sky130_ulvls.yaml (tt 25 C, VDDH 1.80 V).

Asserts full swing at VDDL = conditions.vmin_vddl of the spec (0.20 V, 70 mV
below the slow corner's 0.27 V), judged by the rows of check "vmin" there (X
within 1 % of both rails, both delays measurable), with the bench and sweep
point of the minimum-VDDL sweep of scripts/report_compare_kit.py
(scripts/sim/kitbench.py: the tran check's input slew, 4 x inv_1 load, phase
grown x4 up to 4 times before a failure counts). The full 10 mV sweep down to
the failing point (0.09 V passes, 0.08 V fails, reports/compare_kit.md) costs
~30 CPU-minutes per cell, so it stays in the report command; this check keeps
the margin from eroding.
usage: vmin.py <cell>...   (JOBS=N ngspice processes)
"""
import concurrent.futures as cf
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sim"))
import kitbench  # noqa: E402

OUT = os.path.join(kitbench.ROOT, "build", "checks", "vmin")


def main():
    cells = sys.argv[1:]
    if not cells:
        sys.exit("usage: vmin.py <cell>...")
    for c in cells:
        if c not in kitbench.OURS:
            sys.exit(f"error: unknown shifter '{c}'; known: {' '.join(kitbench.OURS)}")
    kitbench.spice.pdk_root()
    vmin = float(kitbench.spec.get("conditions.vmin_vddl"))
    net = {c: kitbench.rc_netlist(c) for c in cells}
    for c, p in net.items():
        if not os.path.isfile(p):
            sys.exit(f"error: {p} missing (run make cells)")
    jobs = kitbench.jobs()
    t0 = time.time()
    fail = False
    for corner in kitbench.spec.corners("vmin"):
        kb = kitbench.Bench(os.path.join(OUT, corner), corner, jobs, net)
        with cf.ThreadPoolExecutor(max_workers=len(cells)) as ex:
            futs = {c: ex.submit(kb.sweep_point, c, vmin) for c in cells}
            for c, f in futs.items():
                r = f.result()
                what = (f"tpLH {r['tplh'] * 1e6:.3g} us, tpHL {r['tphl'] * 1e6:.3g} us, "
                        f"X {r['xlo']:.3g} .. {r['xhi']:.4g} V") if "tplh" in r else "transient aborted"
                why = "" if r["ok"] else " (" + "; ".join(r["fails"]) + ")"
                print(f"VMIN {c} {corner} {'ok' if r['ok'] else 'FAIL'}: full swing at VDDL {vmin:.2f} V: {what}{why}")
                fail |= not r["ok"]
    print(f"VMIN wall time {time.time() - t0:.0f} s")
    sys.exit(1 if fail else 0)


if __name__ == "__main__":
    main()
