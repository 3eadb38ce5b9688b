#!/usr/bin/env python3
"""Side-by-side comparison of the sky130_ulvls up-shifters with the kit's
sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4, in one bench; writes reports/compare_kit.md.

usage: python3 scripts/report_compare_kit.py        (JOBS=N: parallel ngspice runs, default 2, at most 4)

The benches, the netlists (the kit cell's patched copy) and the full-swing test are
scripts/sim/kitbench.py's, shared with the VDDL margin check scripts/checks/vmin.py.
- corner: the first of run "compare_kit" in spec/sky130_ulvls.yaml (tt 25 C, VDDH 1.80 V);
- at the corner's VDDL (0.30 V) and at the lowest VDDL (10 mV steps from 0.90 V down) at which the kit
  cell converts;
- FO4 = mean rise/fall delay of the middle stage of an inv_1 chain, each stage loaded by 4 inv_1,
  supplied at that VDDL;
- leakage: DC operating point of each input state (as the Liberty); energy per transition: mean over both
  edges of the supply energy in a window less the leakage of the new state (kitbench.Bench.energy);
- minimum VDDL with full swing (the rows of check "vmin" in the spec: X within 1 % of the rails, tpLH and
  tpHL measurable), 10 mV steps;
- iso cell: leakage with SLEEP = VPWR at VDDL 0.30 V, A = 0 and A = VDDL;
- the rows of spec/unmet.yaml this report measures (energy per transition, A = 1 static power).
Outputs of the runs go to build/report/compare_kit/. Every figure of the report is checked by the
independent bench scripts/bench/kit_compare.py (make test-reports).
"""
import concurrent.futures as cf
import math
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "sim"))
sys.path.insert(0, os.path.join(HERE, "checks"))
import kitbench  # noqa: E402
import report_inputs  # noqa: E402  (the inputs of this report, spec: reports)
from kitbench import CELLS, KIT, LIB, OPTIONS, OURS, SHORT, spec, spice  # noqa: E402

ROOT = spice.ROOT
OUT = os.path.join(ROOT, "build", "report", "compare_kit")
REPORT = os.path.join(ROOT, "reports", "compare_kit.md")
CORNER = next(iter(spec.corners("compare_kit")))
VLOW = spec.corner(CORNER)["vddl"]



def kit_phase(tplh, tphl):
    """The kit cell's phase at its minimum-VDDL point: 4 x its slower delay
    there (never below 40 us), 2 digits (scripts/checks/extremes.py)."""
    return float(f"{max(40e-6, 4 * max(tplh, tphl)):.2g}")

def eng(x, unit, digits=3):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "n/a"
    def num(v):
        return f"{float(f'{v:.{digits}g}'):g}" if abs(v) < 10 ** digits else f"{v:.0f}"
    for f, p in ((1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(x) / f < 999.5:
            return f"{num(x / f)} {p}{unit}"
    return f"{num(x)} {unit}"


# ------------------------------------------------------------------ main
# max step of the runs at the kit's lowest VDDL: held at 100 ps for 200 ns after each input edge (GUIDE)
# (the output edges there take ~10-30 ns), TMAX_HI elsewhere. A 340 ps step over the whole run put
# lsbuf_rwcm_1's mean energy there 4 % (0.6 fJ) below a 10 ps-step run's: that mean is a small difference
# of parts of ~60 fJ (its A = 1 static power, 4.4 uW, starts with X, ~10 ns after the input edge).
GUIDE = [("rf", 0.0, 100e-12, 200e-9)]
TMAX_HI = 20e-9
# the kit cell there flips X ~1 ms after the input edge; that event carries ~25 % of its VDDL energy, which
# a 44 ns step took ~4 % off (a 1 ns step moved it 0.6 % from this one). The step is held at FLIP[0] within
# FLIP[1] of its delay at its minimum-VDDL point (the sweep's, 1 us input slew) around each X edge.
FLIP = (5e-9, 0.10)
WINDOW_HI = 1e-6     # energy window of our cells at the kit's lowest VDDL (A = 1 static power: uW)


def main():
    if len(sys.argv) > 1:
        sys.exit(__doc__)
    t0 = time.time()
    spice.pdk_root()
    made_from = report_inputs.digests(REPORT)      # as read now, before the runs
    jobs = kitbench.jobs()
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    kb = kitbench.Bench(OUT, CORNER, jobs, kitbench.build_netlists(OUT))
    iso = OURS[2]
    vh = kb.corner["vddh"]
    model = kb.corner["model"]

    with cf.ThreadPoolExecutor(max_workers=32) as ex:
        # phase 1: everything at the corner's VDDL, the kit min sweep and our min sweeps
        # phase of the corner, or a cell's own settling phase (lsbuf_wcm_1: node A settles on leakage currents)
        ph_low = {c: spice.phases(c)[model] for c in CELLS}
        low = {c: ex.submit(kb.tran, c, VLOW, kitbench.SLEW, kitbench.T1, ph_low[c], 5e-6, 1e-9, "main")
               for c in CELLS}
        op_low = {c: ex.submit(kb.op, c, VLOW) for c in CELLS}
        f_fo4_low = ex.submit(kb.fo4, VLOW, "low")
        f_sleep = ex.submit(kb.op, iso, VLOW, "VPWR", "sleep1")
        f_kmin = ex.submit(kb.sweep, KIT, 0.90, VLOW, ex)
        f_min = {c: ex.submit(kb.sweep, c, VLOW, 0.05, ex) for c in OURS}
        kbest, kfail, kpts = f_kmin.result()
        if kbest is None:
            sys.exit("error: the kit cell does not convert at VDDL 0.90 V in this bench")
        vk = kbest["vddl"]
        # phase 2: FO4 and all cells at the kit's lowest converting VDDL, input slew = FO4 slew there
        fo4_hi = kb.fo4(vk, "kitmin")
        slew_hi = float(f"{fo4_hi['slew']:.2g}")
        # our cells: phases as at VLOW (settled states before each edge), the step guided after each edge,
        # energy window 1 us after each edge (the static A=1 power of the rwcm cells at this VDDL, uW, over a
        # whole phase would swamp the transition energy); kit: phase 4 x its delay at its minimum-VDDL point
        # (ms), the step guided after each edge as ours (its input ramp, ~20 ns: a 44 ns step over it took ~10 %
        # off its VDDL energy) and phase/1e5 elsewhere, energy over the whole phase
        ph_hi = {c: ph_low[c] for c in OURS}
        ph_hi[KIT] = kit_phase(kbest['tplh'], kbest['tphl'])
        te_hi = {c: WINDOW_HI for c in OURS}
        te_hi[KIT] = ph_hi[KIT]
        tm_hi = {c: TMAX_HI for c in OURS}
        tm_hi[KIT] = max(min(1e-9, slew_hi / 50), ph_hi[KIT] / 1e5)
        flip = [(e, slew_hi / 0.8 / 2 + d * (1 - FLIP[1]), FLIP[0], 2 * FLIP[1] * d)
                for e, d in (("r", kbest["tplh"]), ("f", kbest["tphl"]))]
        hi = {c: ex.submit(kb.tran_retry, c, vk, slew_hi, ph_hi[c], tm_hi[c], te_hi[c],
                           GUIDE + (flip if c == KIT else [])) for c in CELLS}
        op_hi = {c: ex.submit(kb.op, c, vk) for c in CELLS}
        low = {c: f.result() for c, f in low.items()}
        hi = {c: f.result() for c, f in hi.items()}
        op_low = {c: f.result() for c, f in op_low.items()}
        op_hi = {c: f.result() for c, f in op_hi.items()}
        fo4_low = f_fo4_low.result()
        sl = f_sleep.result()
        mins = {c: f.result() for c, f in f_min.items()}
    mins[KIT] = (kbest, kfail, kpts)
    for res, ops in ((low, op_low), (hi, op_hi)):
        for c in CELLS:
            res[c]["op"] = ops[c]
            if res[c]["ok"]:
                res[c]["eh"], res[c]["el"] = kb.energy(res[c], ops[c])

    # ---------------------------------------------------------------- report
    area = lef_areas()
    L = []
    w = L.append
    w("# sky130_ulvls up-shifters vs kit sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4")
    w("")
    w("Generated by `python3 scripts/report_compare_kit.py` (JOBS=N parallel ngspice runs, default 2); runs in "
      "`build/report/compare_kit/`. Every figure is re-simulated by an independent bench, or re-read from the "
      "layout, by `scripts/bench/kit_compare.py` in `make test` (stage reports).")
    w(made_from)
    w(f"Bench: ngspice, {model} models, {kb.corner['temp']:g} C, VDDH {vh:.2f} V; X loaded by 4 x sky130_fd_sc_hd__inv_1 inputs (own VDDH "
      f"source, not counted); input A a linear ramp 0 <-> VDDL, first edge {eng(kitbench.T1, 's')} after the DC "
      f"operating point of A = 0; `{OPTIONS}`.")
    w("Our cells: Magic R+C extracted netlists (`build/<cell>/<cell>_rc.spice`), VPB = VPWR, VNB = VGND, "
      "SLEEP = VGND. Kit cell: transistor netlist from `sky130_fd_sc_hd.spice`; **its internal net `a_424_82#` "
      "(unconnected in the kit .spice, the second VGND rail in the kit CDL/LEF) is tied to VGND through a wrapper "
      "subckt** (as shipped it never converts).")
    w(f"tpLH/tpHL: 50 % A -> 50 % X. FO4: mean of rise/fall delay of the middle stage of an inv_1 chain, every "
      f"stage loaded by 4 inv_1, supplied at that VDDL: {eng(fo4_low['fo4'], 's')} at {VLOW:.2f} V, "
      f"{eng(fo4_hi['fo4'], 's')} at {vk:.2f} V (stage slew {eng(fo4_low['slew'], 's')} / "
      f"{eng(fo4_hi['slew'], 's')}).")
    w("Leakage: static power at the DC operating point of each input state, P = I(VPWR)*VDDH + I(VDDL)*VDDL, "
      "with X at the state's level there (within 1 % of its rail). Energy per transition: mean over the rising "
      "and the falling input edge of the supply energy in a window after the edge less the leakage of the new "
      "input state over the window; over a rise-fall cycle, the supply energy above the static power of the "
      "input state. One edge alone is not given: the static current of the new state starts with X, not with A, "
      "so where a state's static power over the delay is comparable to the transition energy (lsbuf_rwcm_1 and "
      "lsbuf_rwcm_iso_1 with A = 1 at the kit's lowest VDDL, below) the split between the two edges is a "
      "convention.")
    w("")
    for vddl, res, f4, slew, ph in ((VLOW, low, fo4_low["fo4"], kitbench.SLEW, ph_low),
                                    (vk, hi, fo4_hi["fo4"], slew_hi, ph_hi)):
        phs = ", ".join(f"{SHORT[c]} {eng(ph[c], 's')}" for c in OURS if ph[c] != spice.PHASE[model])
        phs = f" ({phs}: settles on leakage currents)" if phs else ""
        if vddl == VLOW:
            w(f"## VDDL = {VLOW:.2f} V: input slew {eng(slew, 's')} (10-90 %, as the tran check), phases {eng(spice.PHASE[model], 's')}{phs}, "
              f"max step {eng(1e-9, 's')}, energy window = whole phase")
        else:
            w(f"## VDDL = {vk:.2f} V (lowest VDDL at which the kit cell converts within the sweep's phases, up to "
              f"{eng(kitbench.sweep_phases(VLOW, vk)[-1], 's')} there): input slew {eng(slew, 's')} "
              f"(10-90 %, = inv_1 FO4 stage slew there); phases / max step / energy window: ours "
              f"{eng(spice.PHASE[model], 's')}{phs} / {eng(GUIDE[0][2], 's')} for {eng(GUIDE[0][3], 's')} after each "
              f"input edge, {eng(hi[OURS[0]]['tmax'], 's')} elsewhere / {eng(WINDOW_HI, 's')} after each edge, kit "
              f"{eng(ph[KIT], 's')} (4 x its delay at its minimum-VDDL point, 2 digits) / the same after each input "
              f"edge and {eng(FLIP[0], 's')} within {FLIP[1]:.0%} of that delay around each X edge, "
              f"{eng(hi[KIT]['tmax'], 's')} elsewhere / whole phase")
        w("")
        w("| | " + " | ".join(SHORT[c] for c in CELLS) + " |")
        w("|---|" + "---|" * len(CELLS))
        rows = [
            ("converts (full swing)", lambda r: "yes" if r["ok"] else
             f"**no** (X {r['xhi']:.2f} / {r['xlo']:.2f} V)"),
            ("tpLH", lambda r: eng(r["tplh"], "s") if r["tplh"] > 0 else "-"),
            ("tpHL", lambda r: eng(r["tphl"], "s") if r["tphl"] > 0 else "-"),
            ("mean delay", lambda r: eng((r["tplh"] + r["tphl"]) / 2, "s") if r["ok"] else "-"),
            ("mean delay / FO4", lambda r: sig((r["tplh"] + r["tphl"]) / 2 / f4) if r["ok"] else "-"),
            ("E/transition from VDDH", lambda r: eng(r["eh"], "J") if r["ok"] else "-"),
            ("E/transition from VDDL", lambda r: eng(r["el"], "J") if r["ok"] else "-"),
            ("E/transition total", lambda r: eng(r["eh"] + r["el"], "J") if r["ok"] else "-"),
            ("leakage A=0 (VDDH + VDDL)", lambda r: leak_op(r, 0, vh)),
            ("leakage A=1 (VDDH + VDDL)", lambda r: leak_op(r, 1, vh)),
        ]
        for name, f in rows:
            w(f"| {name} | " + " | ".join(f(res[c]) for c in CELLS) + " |")
        if not all(res[c]["ok"] for c in CELLS):
            w("")
            w("\\* does not convert at this VDDL: the A = 1 figure is the DC state with X high, which the cell "
              "does not reach from A = 0 here.")
        if any(wrong_state(res[c]["op"], vh) for c in CELLS):
            w("")
            w("‡ X at the operating point not at the level of the state: " + "; ".join(
                f"{SHORT[c]} X {res[c]['op']['x0']:.3g} / {res[c]['op']['x1']:.3g} V" for c in CELLS
                if wrong_state(res[c]["op"], vh)) + ".")
        bad = [c for c in CELLS if res[c]["ok"] and min(res[c]["eh"], res[c]["el"]) < 0]
        if bad:
            w("")
            w("† negative mean transition energy (window shorter than the settling after an edge): "
              + ", ".join(SHORT[c] for c in bad) + ".")
        w("")
    w(f"## Area and minimum VDDL ({model} {kb.corner['temp']:g} C, same bench, input slew {eng(kitbench.SLEW, 's')}, 10 mV steps)")
    w("")
    w("| | " + " | ".join(SHORT[c] for c in CELLS) + " |")
    w("|---|" + "---|" * len(CELLS))
    w("| area | " + " | ".join(f"{area[c][0]:.2f} x {area[c][1]:.2f} = {area[c][0] * area[c][1]:.2f} um^2"
                               for c in CELLS) + " |")
    cells_min = []
    for c in CELLS:
        best, fail, _ = mins[c]
        if best is None:
            cells_min.append(f"fails at {fail:.2f} V (start)")
        elif fail is None:
            cells_min.append(f"<= {best['vddl']:.2f} V (sweep end)")
        else:
            cells_min.append(f"{best['vddl']:.2f} V (phase {eng(best['ph'], 's')}: tpLH {eng(best['tplh'], 's')}, "
                             f"tpHL {eng(best['tphl'], 's')}); {fail:.2f} V fails (phases up to "
                             f"{eng(kitbench.sweep_phases(VLOW, fail)[-1], 's')})")
    w("| min VDDL, full swing | " + " | ".join(cells_min) + " |")
    w("")
    w("Full swing = X within 1 % of VGND/VDDH at the end of each phase and both delays measurable. Sweeps: kit from "
      f"0.90 V down, ours from {VLOW:.2f} V down, in 50 mV steps to the first failure, then 10 mV steps in that "
      f"interval; phase 40 us at {VLOW:.2f} V (20 us above), x10 per 100 mV below {VLOW:.2f} V, a failing point is re-run "
      "with phases x4, x16, x64 before it counts (a transient that aborts with timestep too small counts as a "
      "failure); max step phase/20000 (at least 1 ns).")
    w("Kit cell along its sweep (VDDL: tpLH / tpHL, phase): " + ", ".join(
        f"{r['vddl']:.2f} V: {eng(r['tplh'], 's')} / {eng(r['tphl'], 's')}, {eng(r['ph'], 's')}"
        for r in sorted(kpts, key=lambda r: -r["vddl"])) + ".")
    w("")
    # iso overhead
    r1, ri = low[OURS[1]], low[iso]
    a1 = area[OURS[1]][0] * area[OURS[1]][1]
    ai = area[iso][0] * area[iso][1]
    w(f"## lsbuf_rwcm_iso_1 against lsbuf_rwcm_1 (VDDL {VLOW:.2f} V)")
    w("")
    w(f"- area: {ai:.2f} vs {a1:.2f} um^2, overhead {ai - a1:+.2f} um^2 ({(ai / a1 - 1) * 100:+.1f} %).")
    w(f"- leakage, SLEEP = VPWR (DC operating point): A = 0 {leak(sl['ph0'], sl['pl0'])}, "
      f"A = VDDL {leak(sl['ph1'], sl['pl1'])}; X = {eng(sl['x0'], 'V')} / {eng(sl['x1'], 'V')}.")
    w(f"- leakage, SLEEP = 0: A = 0 {leak_op(ri, 0, vh)}, A = 1 {leak_op(ri, 1, vh)}; lsbuf_rwcm_1: "
      f"A = 0 {leak_op(r1, 0, vh)}, A = 1 {leak_op(r1, 1, vh)}.")
    w("")
    w("## Targets (spec/unmet.yaml: the paper's figures the library has not met)")
    w("")
    w("| figure | target | here (VDDL " + f"{VLOW:.2f} V) | here / target |")
    w("|---|---|---|---|")
    for fig, target, value, unit in targets(low):
        w(f"| {fig} | {target} | {eng(value, unit)} | {sig(value / target_value(target, unit))} |")
    w("")
    w(stand(low, vk, hi))
    os.makedirs(os.path.dirname(REPORT), exist_ok=True)
    with open(REPORT, "w") as fh:
        fh.write("\n".join(L) + "\n")
    print("\n".join(L))
    print(f"wrote {REPORT} in {time.time() - t0:.0f} s, JOBS={jobs}")


def sig(x, digits=3):
    """x to `digits` significant digits, no exponent."""
    return f"{float(f'{x:.{digits}g}'):,g}" if abs(x) < 1e6 else f"{x:.{digits}g}"


def leak(ph, pl):
    return f"{eng(ph + pl, 'W')} ({eng(ph, 'W')} + {eng(pl, 'W')})"


def wrong_state(op, vh):
    """X at the operating points off the level of its state by the full-swing rows of check "vmin" in the spec
    (A = 0: X near VGND, A = 1: near VDDH; the rows hold X relative to VDDH)."""
    m = {"xlo": op["x0"] / vh, "xhi": op["x1"] / vh}
    rows = [r for r in kitbench.swing_rows(OURS[0], CORNER) if r["metric"] in m]
    return not rows or not all(spec.gate(r, m[r["metric"]])[0] for r in rows)


def leak_op(r, a, vh):
    op = r["op"]
    mark = " *" if a == 1 and not r["ok"] else ""
    if wrong_state(op, vh):
        mark += " ‡"
    return leak(op[f"ph{a}"], op[f"pl{a}"]) + mark


UNITS = {"fJ": 1e-15, "pJ": 1e-12, "pW": 1e-12, "nW": 1e-9}


def target_value(target, unit):
    """'<= 39 fJ' -> 39e-15 (the unit checked against the figure's)."""
    m = re.fullmatch(r"<=\s*([0-9.]+)\s*(\w+)", target.strip())
    if not m or m.group(2) not in UNITS or not m.group(2).endswith(unit):
        sys.exit(f"error: spec/unmet.yaml target '{target}' not '<= <number> <{unit}>'")
    return float(m.group(1)) * UNITS[m.group(2)]


def targets(low):
    """(figure, target, value here, unit) of the rows of spec/unmet.yaml this report measures: energy per
    transition and the A = 1 static power of our cells at this corner."""
    out = []
    for u in spec.unmet():
        kind, _, rest = u["figure"].partition("/")
        cell, _, corner = rest.partition("/")
        if cell not in OURS or not low[cell]["ok"]:
            continue
        if kind == "energy_per_transition" and not corner:
            out.append((u["figure"], u["target"], low[cell]["eh"] + low[cell]["el"], "J"))
        elif kind == "static_power_a1" and corner == CORNER:
            op = low[cell]["op"]
            out.append((u["figure"], u["target"], op["ph1"] + op["pl1"], "W"))
    return out


def stand(low, vk, hi):
    conv = [SHORT[c] for c in OURS if low[c]["ok"]]
    return (f"Where we stand: at VDDL {VLOW:.2f} V " + (f"every shifter of the library converts" if len(conv) == len(OURS)
            else f"{', '.join(conv) or 'none of our shifters'} converts")
            + f"; the kit cell {'converts' if low[KIT]['ok'] else 'does not convert'} there; within the sweep's "
            f"phases (up to {eng(kitbench.sweep_phases(VLOW, vk)[-1], 's')} above {VLOW:.2f} V) it converts from "
            f"VDDL {vk:.2f} V up, with a mean delay of {eng((hi[KIT]['tplh'] + hi[KIT]['tphl']) / 2, 's')} there. "
            "Its delay grows steeply toward that VDDL (sweep above), so its minimum is one of delay, not of state.")


def lef_areas():
    out = {}
    text = open(os.path.join(ROOT, "lef", f"{LIB}.lef")).read()
    for c in OURS:
        m = re.search(rf"MACRO {c}\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
        if not m:
            sys.exit(f"error: no SIZE for {c} in lef/{LIB}.lef")
        out[c] = (float(m.group(1)), float(m.group(2)))
    kl = os.path.join(spice.pdk_root(), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    m = re.search(rf"MACRO {KIT}\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", open(kl).read(), re.S)
    if not m:
        sys.exit(f"error: no SIZE for {KIT} in {kl}")
    out[KIT] = (float(m.group(1)), float(m.group(2)))
    return out


if __name__ == "__main__":
    main()
