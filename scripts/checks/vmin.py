#!/usr/bin/env python3
"""Low-VDDL margin of the shifters, tt 25 C, VDDH 1.80 V, on the Magic R+C netlists.

Asserts full swing (X within 1 % of both rails, both delays measurable) at
VDDL = VMIN_LIMIT, 70 mV below the slow corner's 0.27 V, with the bench and
full-swing test of the minimum-VDDL sweep in scripts/report_compare_kit.py
(1 us input slew, 4 x inv_1 load, phase grown x4 up to 4 times before a
failure counts). The full 10 mV sweep down to the failing point (0.09 V
passes, 0.08 V fails, reports/compare_kit.md) costs ~30 CPU-minutes per cell,
so it stays in the report command; this check keeps the margin from eroding.
usage: vmin.py <cell>...   (JOBS=N ngspice processes)
"""
import concurrent.futures as cf
import os
import sys
import threading
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import report_compare_kit as rk  # noqa: E402

VMIN_LIMIT = 0.20      # V


def main():
    cells = sys.argv[1:]
    if not cells:
        sys.exit("usage: vmin.py <cell>...")
    for c in cells:
        if c not in rk.OURS:
            sys.exit(f"error: unknown shifter '{c}'; known: {' '.join(rk.OURS)}")
    rk.pdk()
    rk._jobs = max(1, min(4, int(os.environ.get("JOBS", "2"))))
    rk._sem = threading.Semaphore(rk._jobs)
    rk.OUT = os.path.join(rk.ROOT, "build", "checks", "vmin")
    net = {c: os.path.join(rk.ROOT, "build", c, f"{c}_rc.spice") for c in cells}
    for c, p in net.items():
        if not os.path.isfile(p):
            sys.exit(f"error: {p} missing (run make cells)")
    rk.WRAP = {c: rk.wrapper(c, net[c]) for c in cells}
    rk.BENCH = {"tran": rk.write_bench("tran.spice", rk.TRAN)}
    t0 = time.time()
    fail = False
    with cf.ThreadPoolExecutor(max_workers=len(cells)) as ex:
        futs = {c: ex.submit(rk.sweep_point, c, net, VMIN_LIMIT) for c in cells}
        for c, f in futs.items():
            r = f.result()
            ok = bool(r.get("ok"))
            what = (f"tpLH {r['tplh'] * 1e6:.3g} us, tpHL {r['tphl'] * 1e6:.3g} us, "
                    f"X {r['xlo']:.3g} .. {r['xhi']:.4g} V") if "tplh" in r else "transient aborted"
            print(f"VMIN {c} {'ok' if ok else 'FAIL'}: full swing at VDDL {VMIN_LIMIT:.2f} V: {what}")
            fail |= not ok
    print(f"VMIN wall time {time.time() - t0:.0f} s")
    sys.exit(1 if fail else 0)


if __name__ == "__main__":
    main()
