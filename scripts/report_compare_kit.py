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
- minimum VDDL with full swing (the rows of check "vmin" in the spec: X within 1 % of the rails, tpLH and
  tpHL measurable), 10 mV steps;
- iso cell: leakage with SLEEP = VPWR at VDDL 0.30 V, A = 0 and A = VDDL.
Outputs of the runs go to build/report/compare_kit/.
"""
import concurrent.futures as cf
import math
import os
import re
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "sim"))
import kitbench  # noqa: E402
from kitbench import CELLS, KIT, LIB, OPTIONS, OURS, SHORT, spec, spice  # noqa: E402

ROOT = spice.ROOT
OUT = os.path.join(ROOT, "build", "report", "compare_kit")
REPORT = os.path.join(ROOT, "reports", "compare_kit.md")
CORNER = next(iter(spec.corners("compare_kit")))
VLOW = spec.corner(CORNER)["vddl"]
PAPER = {"rev": (1.03, 39, 160), "wil": (1.40, 588, 4650)}   # FO4, fJ, pW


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
def main():
    if len(sys.argv) > 1:
        sys.exit(__doc__)
    t0 = time.time()
    spice.pdk_root()
    jobs = kitbench.jobs()
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    kb = kitbench.Bench(OUT, CORNER, jobs, kitbench.build_netlists(OUT))
    iso = OURS[2]
    sleep_wrap = kitbench.wrapper(iso, kb.net[iso], sleep="VPWR")
    vh = kb.corner["vddh"]
    model = kb.corner["model"]

    with cf.ThreadPoolExecutor(max_workers=32) as ex:
        # phase 1: everything at the corner's VDDL, the kit min sweep and our min sweeps
        # phase of the corner, or a cell's own settling phase (lsbuf_wcm_1: node A settles on leakage currents)
        ph_low = {c: spice.phases(c)[model] for c in CELLS}
        low = {c: ex.submit(kb.tran, c, VLOW, kitbench.SLEW, kitbench.T1, ph_low[c], 5e-6, 1e-9, "main")
               for c in CELLS}
        f_fo4_low = ex.submit(kb.fo4, VLOW, "low")
        f_sleep = ex.submit(kb.run, "sleep", kb.net[iso], f"iso_sleep1_{VLOW:.2f}", VLOW, WRAPPER=sleep_wrap)
        f_kmin = ex.submit(kb.sweep, KIT, 0.90, VLOW, ex)
        f_min = {c: ex.submit(kb.sweep, c, VLOW, 0.05, ex) for c in OURS}
        kbest, kfail, kpts = f_kmin.result()
        if kbest is None:
            sys.exit("error: the kit cell does not convert at VDDL 0.90 V in this bench")
        vk = kbest["vddl"]
        # phase 2: FO4 and all cells at the kit's lowest converting VDDL, input slew = FO4 slew there
        fo4_hi = kb.fo4(vk, "kitmin")
        slew_hi = float(f"{fo4_hi['slew']:.2g}")
        # our cells: phases as at VLOW (settled leakage), max step slew/50 (at least the default phase/1e5,
        # also for a cell with a longer phase), energy window 1 us after each edge
        # (the static A=1 current of the rwcm cells at this VDDL, uW, would swamp a whole-phase integral);
        # kit: phase >= 4 x its delay there (ms), max step phase/1e5, energy over the whole phase
        ph_hi = {c: ph_low[c] for c in OURS}
        ph_hi[KIT] = float(f"{max(40e-6, 4 * max(kbest['tplh'], kbest['tphl'])):.2g}")
        te_hi = {c: 1e-6 for c in OURS}
        te_hi[KIT] = ph_hi[KIT]
        tm_hi = {c: max(min(1e-9, slew_hi / 50), spice.PHASE[model] / 1e5) for c in OURS}
        tm_hi[KIT] = max(min(1e-9, slew_hi / 50), ph_hi[KIT] / 1e5)
        hi = {c: ex.submit(kb.tran_retry, c, vk, slew_hi, ph_hi[c], tm_hi[c], te_hi[c]) for c in CELLS}
        low = {c: f.result() for c, f in low.items()}
        hi = {c: f.result() for c, f in hi.items()}
        fo4_low = f_fo4_low.result()
        sl = f_sleep.result()
        mins = {c: f.result() for c, f in f_min.items()}
    mins[KIT] = (kbest, kfail, kpts)

    # ---------------------------------------------------------------- report
    area = lef_areas()
    L = []
    w = L.append
    w("# sky130_ulvls up-shifters vs kit sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4")
    w("")
    w("Generated by `python3 scripts/report_compare_kit.py` (JOBS=N parallel ngspice runs, default 2); runs in "
      "`build/report/compare_kit/`.")
    w(f"Bench: ngspice, {model} models, {kb.corner['temp']:g} C, VDDH {vh:.2f} V; X loaded by 4 x sky130_fd_sc_hd__inv_1 inputs (own VDDH "
      f"source, not counted); input A a linear ramp 0 <-> VDDL; `{OPTIONS}`.")
    w("Our cells: Magic R+C extracted netlists (`build/<cell>/<cell>_rc.spice`), VPB = VPWR, VNB = VGND, "
      "SLEEP = VGND. Kit cell: transistor netlist from `sky130_fd_sc_hd.spice`; **its internal net `a_424_82#` "
      "(unconnected in the kit .spice, the second VGND rail in the kit CDL/LEF) is tied to VGND through a wrapper "
      "subckt** (as shipped it never converts).")
    w(f"tpLH/tpHL: 50 % A -> 50 % X. FO4: mean of rise/fall delay of the middle stage of an inv_1 chain, every "
      f"stage loaded by 4 inv_1, supplied at that VDDL: {eng(fo4_low['fo4'], 's')} at {VLOW:.2f} V, "
      f"{eng(fo4_hi['fo4'], 's')} at {vk:.2f} V (stage slew {eng(fo4_low['slew'], 's')} / "
      f"{eng(fo4_hi['slew'], 's')}).")
    w("Energy per transition: mean over the rising and falling input edge of the integral of V*I of each supply "
      "over a window after the edge, minus the settled static current times the window length. Leakage: supply currents averaged "
      "near the end of each phase, P = I(VPWR)*VDDH + I(VDDL)*VDDL.")
    w("")
    for vddl, res, f4, slew, ph, tm in ((VLOW, low, fo4_low["fo4"], kitbench.SLEW, ph_low, 1e-9),
                                        (vk, hi, fo4_hi["fo4"], slew_hi, ph_hi, None)):
        phs = ", ".join(f"{SHORT[c]} {eng(ph[c], 's')}" for c in OURS if ph[c] != spice.PHASE[model])
        phs = f" ({phs}: settles on leakage currents)" if phs else ""
        if vddl == VLOW:
            w(f"## VDDL = {VLOW:.2f} V: input slew {eng(slew, 's')} (10-90 %, as the tran check), phases {eng(spice.PHASE[model], 's')}{phs}, "
              f"max step {eng(tm, 's')}, energy window = whole phase")
        else:
            w(f"## VDDL = {vk:.2f} V (lowest VDDL at which the kit cell converts): input slew {eng(slew, 's')} "
              f"(10-90 %, = inv_1 FO4 stage slew there); phases / max step / energy window: ours "
              f"{eng(spice.PHASE[model], 's')}{phs} / {eng(hi[OURS[0]]['tmax'], 's')} / 1 us after each edge, kit "
              f"{eng(ph[KIT], 's')} (>= 4 x its delay) / {eng(hi[KIT]['tmax'], 's')} / whole phase")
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
            ("E/transition from VDDH", lambda r: eng((r['ehr'] + r['ehf']) / 2, "J") + neg(r) if r["ok"] else "-"),
            ("E/transition from VDDL", lambda r: eng((r['elr'] + r['elf']) / 2, "J") if r["ok"] else "-"),
            ("E/transition total", lambda r: eng((r['ehr'] + r['ehf'] + r['elr'] + r['elf']) / 2, "J")
             if r["ok"] else "-"),
            ("leakage A=0 (VDDH + VDDL)", lambda r: leak(r["ihlo"], r["illo"], vh, vddl) + ("" if r["ok"] else " *")),
            ("leakage A=1 (VDDH + VDDL)", lambda r: leak(r["ihhi"], r["ilhi"], vh, vddl) + ("" if r["ok"] else " *")),
        ]
        for name, f in rows:
            w(f"| {name} | " + " | ".join(f(res[c]) for c in CELLS) + " |")
        if not all(res[c]["ok"] for c in CELLS):
            w("")
            w("\\* no conversion: static currents of the stuck state (X does not follow A).")
        bad = [c for c in CELLS if res[c]["ok"] and neg(res[c])]
        if bad:
            w("")
            w("† " + "; ".join(f"{SHORT[c]}: VDDH energy rising edge {eng(res[c]['ehr'], 'J')}, falling "
                                    f"{eng(res[c]['ehf'], 'J')}" for c in bad)
              + ". A negative part means the VDDH current after that edge stays below the settled static current "
                "of the new state for a while (it only builds up after the edge), so subtracting that static current "
                "over the whole window over-corrects: the mean is not a reliable transition energy.")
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
            cells_min.append(f"{best['vddl']:.2f} V (tpLH {eng(best['tplh'], 's')}, tpHL {eng(best['tphl'], 's')});"
                             f" {fail:.2f} V fails")
    w("| min VDDL, full swing | " + " | ".join(cells_min) + " |")
    w("")
    w("Full swing = X within 1 % of VGND/VDDH at the end of each phase and both delays measurable. Sweeps: kit from "
      f"0.90 V down, ours from {VLOW:.2f} V down, in 50 mV steps to the first failure, then 10 mV steps in that "
      f"interval; phase 40 us at {VLOW:.2f} V (20 us above), x10 per 100 mV below {VLOW:.2f} V, a failing point is re-run "
      "with phases x4, x16, x64 before it counts (a transient that aborts with timestep too small counts as a "
      "failure).")
    w("Kit cell along its sweep (tpLH / tpHL): " + ", ".join(
        f"{r['vddl']:.2f} V {eng(r['tplh'], 's', 2)} / {eng(r['tphl'], 's', 2)}"
        for r in sorted(kpts, key=lambda r: -r["vddl"])) + ".")
    w("")
    # iso overhead
    r1, ri = low[OURS[1]], low[iso]
    a1 = area[OURS[1]][0] * area[OURS[1]][1]
    ai = area[iso][0] * area[iso][1]
    w(f"## lsbuf_rwcm_iso_1 against lsbuf_rwcm_1 (VDDL {VLOW:.2f} V)")
    w("")
    w(f"- area: {ai:.2f} vs {a1:.2f} um^2, overhead {ai - a1:+.2f} um^2 ({(ai / a1 - 1) * 100:+.1f} %).")
    w("- leakage, SLEEP = VPWR (40 us transient from the op point, mean of the last 5 us; op point in brackets): "
      f"A = 0 {leak(-sl['ih0'], -sl['il0'], vh, VLOW)} [{leak(sl['opih0'], sl['opil0'], vh, VLOW)}], "
      f"A = VDDL {leak(-sl['ih1'], -sl['il1'], vh, VLOW)} [{leak(sl['opih1'], sl['opil1'], vh, VLOW)}]; "
      f"X = {eng(sl['x0'], 'V')} / {eng(sl['x1'], 'V')}.")
    w(f"- leakage, SLEEP = 0: A = 0 {leak(ri['ihlo'], ri['illo'], vh, VLOW)}, A = 1 "
      f"{leak(ri['ihhi'], ri['ilhi'], vh, VLOW)}; lsbuf_rwcm_1: A = 0 {leak(r1['ihlo'], r1['illo'], vh, VLOW)}, "
      f"A = 1 {leak(r1['ihhi'], r1['ilhi'], vh, VLOW)}.")
    w("")
    w("## Paper targets (for reference; paper's process, not sky130)")
    w("")
    rev, wil = PAPER["rev"], PAPER["wil"]
    w(f"Revised shifter: {rev[0]} FO4, {rev[1]} fJ, {rev[2]} pW; Wilson: {wil[0]} FO4, {wil[1]} fJ, "
      f"{wil[2] / 1000:.2f} nW.")
    w("")
    w(stand(low, fo4_low["fo4"], vh, vk))
    w("")
    w(f"_Runtime {time.time() - t0:.0f} s, JOBS={jobs}._")
    os.makedirs(os.path.dirname(REPORT), exist_ok=True)
    with open(REPORT, "w") as fh:
        fh.write("\n".join(L) + "\n")
    print("\n".join(L))
    print(f"wrote {REPORT} in {time.time() - t0:.0f} s")


def neg(r):
    """Marker for a transition energy with a negative part (static-subtraction artefact)."""
    return " †" if min(r["ehr"], r["ehf"]) < 0 else ""


def sig(x, digits=3):
    """x to `digits` significant digits, no exponent."""
    return f"{float(f'{x:.{digits}g}'):,g}" if abs(x) < 1e6 else f"{x:.{digits}g}"


def leak(ih, il, vh, vl):
    ph, pl = ih * vh, il * vl
    return f"{eng(ph + pl, 'W')} ({eng(ph, 'W')} + {eng(pl, 'W')})"


def stand(low, f4, vh, vk):
    def m(c):
        r = low[c]
        d = (r["tplh"] + r["tphl"]) / 2 / f4
        e = (r["ehr"] + r["ehf"] + r["elr"] + r["elf"]) / 2 * 1e15
        lk = max(r["ihlo"] * vh + r["illo"] * VLOW, r["ihhi"] * vh + r["ilhi"] * VLOW) * 1e12
        return d, e, lk
    d, e, lk = m(OURS[1])
    dw, ew, lw = m(OURS[0])
    rev, wil = PAPER["rev"], PAPER["wil"]
    return (f"Where we stand: at VDDL {VLOW:.2f} V with a {eng(kitbench.SLEW, 's')} input slew, lsbuf_rwcm_1 converts in {d:.2g} FO4 (paper "
            f"{rev[0]}; the sky130 inv_1 FO4 there is {eng(f4, 's')}), with {e / rev[1]:.2g}x "
            f"the paper's energy ({e:.3g} vs {rev[1]} fJ) and {lk / rev[2]:.2g}x its worst-state leakage "
            f"({lk:.3g} vs {rev[2]} pW); lsbuf_wcm_1 is at {dw:.2g} FO4, {ew:.3g} fJ, {lw:.3g} pW (paper Wilson "
            f"{wil[0]} FO4, {wil[1]} fJ, {wil[2]} pW); the kit cell "
            f"{'converts' if low[KIT]['ok'] else 'does not convert'} at {VLOW:.2f} V and needs VDDL >= {vk:.2f} V "
            f"(with ms delays at that edge).")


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
