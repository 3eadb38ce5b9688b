#!/usr/bin/env python3
"""Post-extraction transient check of an up-shifter, at every corner.

Runs the cell's bench template cells/<cell>/<cell>_tb.spice on the Magic
R+C extracted netlist and checks the limits of check "tran" in the spec
(spec/sky130_ulvls.yaml; a cell's own settling phase, where the default is
too short, is there too). Metrics: the bench's RES values
plus derived ones: drop = VDDH - V(NA) settled high, xhi = X/VDDH settled
high, xlo = X/VDDH settled low, ihhi/ihlo/ilhi = static supply currents (A,
positive = drawn).
With --mutant NETLIST the same runs must violate at least one limit at every
corner (the mutant must be rejected).
usage: shifter_tran.py <cell> <rc.spice> <outdir> [--mutant <rc.spice> ...]
Prints one line per run and a summary; exit 1 on failure.
"""
import concurrent.futures as cf
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sim"))
import spice  # noqa: E402

PHASE = spice.PHASE
# max time step: levels, us-scale delays and static currents are settled at
# 5 ns; transition energy needs <= 1 ns (a coarser step under-reads it by tens of %), so it is measured by
# scripts/report_compare_kit.py, not here
TMAX = "5n"
SLEW, T1 = (f"{spice.spec.get(k):g}" for k in ("conditions.tran_slew", "conditions.tran_t1"))


def limits(cell):
    """(limit rows, phases) of a cell: rows of check "tran" in the spec."""
    rows = spice.spec.limits("tran", cell)
    if not rows:
        sys.exit(f"TRAN {cell} FAIL the spec holds no tran limits for it")
    return rows, spice.phases(cell)


def measure(cell, corner, netlist, out, tmax=TMAX, phase=PHASE, vddl=None):
    """The bench's RES values at a corner (vddl: another VDDL than the corner's,
    for the VDDL sweep of scripts/sim/sch_bench.py)."""
    c = dict(spice.spec.corner(corner))
    if vddl is not None:
        c["vddl"] = vddl
    bench = os.path.join(spice.ROOT, "cells", cell, f"{cell}_tb.spice")
    ph = phase[c["model"]]
    spice.run(bench, c, netlist, out, CELL=cell, SLEW=SLEW, T1=T1, TH=ph, TL=ph,
              VH=c["vddh"], VL=c["vddl"], VARIANT=os.path.basename(out), TMAX=tmax, strict=False)
    log = open(out + ".log").read()
    m = {k.lower(): float(v) for k, v in re.findall(r"(\w+)= ([-+0-9.eE]+)", " ".join(
        l for l in log.splitlines() if l.startswith("RES")))}
    if not m:
        raise RuntimeError(f"no RES lines in {out}.log")
    vh = c["vddh"]
    if "nahi" in m:
        m["drop"] = vh - m["nahi"]
    for k in ("xhi", "xlo"):
        if k in m:
            m[k] = m[k] / vh
    for k in ("ihhi", "ihlo", "ilhi", "illo"):
        if k in m:
            m[k] = -m[k]
    return m


def violations(m, corner, lims):
    """Limits broken by the measurement m (the spec's one comparison, spec.gate)."""
    bad = []
    for r in lims:
        if r["corners"] != "all" and corner not in r["corners"]:
            continue
        ok, text = spice.spec.gate(r, m.get(r["metric"]))
        if not ok:
            bad.append(text)
    return bad


def main():
    cell, rc, outdir = sys.argv[1:4]
    muts = sys.argv[sys.argv.index("--mutant") + 1:] if "--mutant" in sys.argv else []
    lims, phase = limits(cell)
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "2"))) as ex:
        for corner in spice.corners("tran"):
            jobs[("good", corner)] = ex.submit(measure, cell, corner, rc, os.path.join(outdir, f"good_{corner}"),
                                                 phase=phase)
            for i, mu in enumerate(muts):
                tag = os.path.basename(os.path.dirname(os.path.dirname(mu))) or f"mut{i}"
                jobs[(f"mutant:{tag}", corner)] = ex.submit(measure, cell, corner, mu,
                                                           os.path.join(outdir, f"mut_{tag}_{corner}"), phase=phase)
    fail = False
    for (kind, corner), fut in jobs.items():
        try:
            m = fut.result()
        except Exception as e:  # a run that cannot even simulate
            print(f"TRAN {cell} {kind} {corner} FAIL simulation error: {e}")
            fail = True
            continue
        bad = violations(m, corner, lims)
        g = lambda k, f=1, u="": f"{m[k] * f:.4g}{u}" if k in m else "n/a"  # noqa: E731
        line = (f"phases {phase[spice.spec.corner(corner)['model']] * 1e6:g}us tpLH={g('tplh', 1e6, 'us')} tpHL={g('tphl', 1e6, 'us')} X={g('xhi')}/{g('xlo')} VDDH "
                f"drop={g('drop', 1e3, 'mV')} V(NA)={g('nahi')} V(NB)={g('nbhi')} "
                f"I(VDDH) A=1 {g('ihhi')} A=0 {g('ihlo')} A  I(VDDL) A=1 {g('ilhi')} A=0 {g('illo')} A")
        if kind == "good":
            print(f"TRAN {cell} {corner} {'ok' if not bad else 'FAIL ' + '; '.join(bad)} | {line}")
            fail |= bool(bad)
            if "ihhi" in m and "ilhi" in m:
                c = spice.spec.corner(corner)
                # settled static power with A = 1 (both supplies), a figure of the unmet list
                spice.spec.record(f"static_power_a1/{cell}/{corner}",
                                  (m["ihhi"] * c["vddh"] + m["ilhi"] * c["vddl"]) * 1e12, "pW", "tran")
        else:
            caught = bool(bad)
            print(f"TRAN {cell} {kind} {corner} {'rejected' if caught else 'FAIL not rejected'}"
                  f" ({'; '.join(bad) or 'all limits met'}) | {line}")
            fail |= not caught
    # the PVT points this check covers (a figure of the unmet list)
    spice.spec.record("pvt_points_checked", len(spice.corners("tran")), "of 15", "tran")
    sys.exit(1 if fail else 0)


if __name__ == "__main__":
    main()
