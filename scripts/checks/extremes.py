#!/usr/bin/env python3
"""Every worst, least or greatest value that a script judges, reports or
writes to Liberty, fed unequal inputs in every order: the selection must
return the extreme it names (the greatest, not the least, and not the first
or last by position). One line per case and order; exit 1 on any wrong pick.

usage: extremes.py [--root DIR] [--build DIR] [--flips FILE --work DIR]
  --root   the repository whose scripts are tested (default: this one)
  --build  build folder holding a leaf char JSON and a bank's char parts
           (default <root>/build); the Liberty writers are fed real data
  --flips  each line "file | text | replacement" applied to a copy of the
           repository's scripts/ and spec/ under --work: the cases must then
           fail (a test that cannot see min for max is no test)

Selections (file: what, where it goes):
  scripts/checks/block_pick.tcl   worst A->X of the block and of bank32's bits (block_sta.tcl -> sta.log -> reports/block.md)
  scripts/char/bank_lib.py        spread between characterised bits (one bus table or one per bit), nearest bit,
                                  max_transition / max_capacitance, capacitance over the fastest ramp (bank Liberty)
  scripts/char/libfmt.py          max_transition / max_capacitance / default_max_transition, output_voltage_range (Liberty)
  scripts/spec.py                 input_voltage_range's low end (Liberty); the grid must increase (Liberty index)
  scripts/char/char_cell.py       leak_bound: max(P, round-off bound) (Liberty leakage)
  scripts/sim/kitbench.py         Bench.sweep: the lowest VDDL with full swing (reports/compare_kit.md)
  scripts/report_compare_kit.py   kit_phase: 4 x the slower kit delay (reports/compare_kit.md)
  scripts/bench/kit_compare.py    kit_phase (its check), worst error per kind (stage reports)
  scripts/checks/lib_arc.py       largest X transition (spec/unmet.yaml figure)
  scripts/bench/report_check.py   most significant digits, smallest / largest violating slew (judge reports/*.md)
"""
import copy
import glob
import importlib
import json
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
RESULTS = []


def case(name, got, want, order=""):
    ok = got == want if not isinstance(want, float) else got is not None and abs(got - want) <= 1e-12 * max(1, abs(want))
    RESULTS.append(ok)
    print(f"EXTREME {name}{' [' + order + ']' if order else ''}: got {got!r}, want {want!r} {'ok' if ok else 'FAIL'}")


def load(root):
    for sub in ("scripts", "scripts/char", "scripts/sim", "scripts/bench", "scripts/checks"):
        sys.path.insert(0, os.path.join(root, sub))
    mods = {}
    for m in ("spec", "spice", "libfmt", "bank_lib", "char_cell", "kitbench", "report_compare_kit",
              "kit_compare", "lib_arc", "report_check"):
        mods[m] = importlib.import_module(m)
    return mods


def attr(text, name):
    """Values of a simple Liberty attribute in text, in order."""
    return [float(v) for v in re.findall(rf"\b{name}\s*:\s*([-+0-9.eE]+)\s*;", text)]


def orders(items):
    """Every rotation of the items, forwards and backwards: each item comes
    first and last, before and after each other item."""
    items = list(items)
    rots = [items[k:] + items[:k] for k in range(len(items))]
    return rots + [r[::-1] for r in rots]


def quiet(f, *a):
    import contextlib
    import io
    with contextlib.redirect_stdout(io.StringIO()):
        return f(*a)


# ------------------------------------------------------------------ cases
def t_block_pick(root):
    tcl = os.path.join(root, "scripts", "checks", "block_pick.tcl")
    arcs = [("u/X[1]", "sky130_ulvls__bank32", 4.0), ("u/X[2]", "sky130_ulvls__bank32", 5.0),
            ("u/X[3]", "sky130_ulvls__bank32", 4.5), ("w/X", "sky130_ulvls__lsbuf_wcm_1", 3.0)]
    sets = [("bank bits above the leaf", arcs, ("u/X[2]", 5.0), ("u/X[2]", 5.0)),
            ("a leaf above the bank bits", arcs + [("r/X", "sky130_ulvls__lsbuf_rwcm_1", 9.0)], ("r/X", 9.0), ("u/X[2]", 5.0)),
            ("another macro above bank32", arcs + [("v/X[0]", "sky130_ulvls__bank8", 8.0)], ("v/X[0]", 8.0), ("u/X[2]", 5.0)),
            ("negative delays", [("a", "sky130_ulvls__bank32", -2.0), ("b", "sky130_ulvls__bank32", -1.0)], ("b", -1.0), ("b", -1.0))]
    for what, arcs_, want_all, want_bank in sets:
        for perm in orders(arcs_):
            lst = " ".join("{%s %s %r}" % a for a in perm)
            script = (f"source {tcl}\nset w [block_pick::worst [list {lst}] sky130_ulvls__bank32]\n"
                      "set a [dict get $w all]; set b [dict get $w cell]\n"
                      "puts \"[lindex $a 0] [lindex $a 1]|[lindex $b 0] [lindex $b 1]\"\n")
            out = subprocess.run(["tclsh"], input=script, capture_output=True, text=True).stdout.strip()
            a, b = (out.split("|") + [""])[:2]
            parse = lambda s: (s.split()[0], float(s.split()[1])) if s.split() else None   # noqa: E731
            order = "/".join(p[0] for p in perm)
            case(f"block_pick worst A->X, {what}", parse(a), want_all, order)
            case(f"block_pick bank32 worst A->X, {what}", parse(b), want_bank, order)


def t_bank_lib(M, build):
    bl = M["bank_lib"]
    tab = {"0": 1.00, "7": 1.04, "3": 0.96}
    want = 0.08 / 1.04
    for perm in orders(tab):
        t = {b: {e: [[tab[b]]] for e in bl.ENTRIES} for b in perm}
        case("bank_lib.spread (pairwise greatest)", bl.spread(t), want, "/".join(perm))
    t = {b: {e: [[0.0]] for e in bl.ENTRIES} for b in ("0", "7")}
    case("bank_lib.spread of equal zeros", bl.spread(t), 0.0)
    for bits in ([0, 31], [31, 0]):
        case("bank_lib.nearest_bit of 3", bl.nearest_bit(bits, 3), 0, str(bits))
        case("bank_lib.nearest_bit of 29", bl.nearest_bit(bits, 29), 31, str(bits))
    # the writer on a bank's real parts, its slews in both orders
    spec = M["spec"]
    for bank in ("sky130_ulvls__bank8_iso",):
        dirs = sorted(glob.glob(os.path.join(build, bank, "char", "*", "leak.json")))
        lef = os.path.join(build, bank, f"{bank}.lef")
        if not dirs or not os.path.isfile(lef):
            case(f"bank_lib.cell {bank}: char parts and LEF in {build}", False, True)
            continue
        _, parts = bl.load_parts(os.path.dirname(dirs[0]))
        for kind, pin, grid in (("a", "A", "characterisation.slews"), ("s", "SLEEP", "characterisation.sleep_slews")):
            n = len(spec.get(grid))
            big = max(parts[f"{kind}{i}"]["slew"] for i in range(n))
            small = min(range(n), key=lambda i: parts[f"{kind}{i}"]["slew"])
            for order in ("as characterised", "reversed"):
                p = dict(parts)
                if order == "reversed":
                    for i in range(n):
                        p[f"{kind}{i}"] = parts[f"{kind}{n - 1 - i}"]
                _, text = quiet(bl.cell, bank, p, lef)
                grp = re.search(rf'(bus|pin) \("{pin}"\) \{{(.*?)\n            \}}', text, re.S)
                body = grp.group(2) if grp else ""
                case(f"bank_lib.cell {pin} max_transition", (attr(body, "max_transition") or [None])[0],
                     float(M["libfmt"].num(big * bl.NS)), order)
                c = parts[f"{kind}{small}"]["caps"]
                c = next(iter(c.values())) if kind == "s" else {"rise": sum(v["rise"] for v in c.values()) / len(c)}
                case(f"bank_lib.cell {pin} rise_capacitance (fastest ramp)", (attr(body, "rise_capacitance") or [None])[0],
                     float(M["libfmt"].num(c["rise"] * bl.PF)), order)
        p = dict(parts)
        for order in ("spec", "reversed"):
            saved = spec.load()["characterisation"]["loads"]
            if order == "reversed":
                spec.load()["characterisation"]["loads"] = saved[::-1]
            try:
                _, text = quiet(bl.cell, bank, p, lef)
            finally:
                spec.load()["characterisation"]["loads"] = saved
            case("bank_lib.cell X max_capacitance", (attr(text, "max_capacitance") or [None])[0],
                 float(M["libfmt"].num(max(saved) * bl.PF)), order)


def t_libfmt(M, build):
    lf = M["libfmt"]
    js = sorted(glob.glob(os.path.join(build, "sky130_ulvls__lsbuf_rwcm_iso_1", "char", "*.json")))
    if not js:
        case(f"libfmt.cell_group: a char JSON of lsbuf_rwcm_iso_1 in {build}", False, True)
        return
    d0 = json.load(open(js[0]))
    d0.setdefault("area", 1.0)               # lib_assemble.py adds it from the LEF
    for order in ("as characterised", "reversed"):
        d = copy.deepcopy(d0)
        if order == "reversed":
            for k in ("slews", "sleep_slews", "loads"):
                d[k] = d[k][::-1]
        text = lf.cell_group(d)
        body = lambda p: re.search(rf'pin \("{p}"\) \{{(.*?)\n        \}}', text, re.S).group(1)   # noqa: E731
        case("libfmt A max_transition", attr(body("A"), "max_transition")[0], float(lf.num(max(d0["slews"]))), order)
        case("libfmt SLEEP max_transition", attr(body("SLEEP"), "max_transition")[0], float(lf.num(max(d0["sleep_slews"]))), order)
        case("libfmt X max_capacitance", attr(body("X"), "max_capacitance")[0], float(lf.num(max(d0["loads"]))), order)
        sl = d["slews"]
        hdr = lf.header(d0["corner"], sl, d["loads"], d["sleep_slews"])
        case("libfmt default_max_transition", attr(hdr, "default_max_transition")[0], float(lf.num(max(d0["slews"]))), order)


def with_corners(spec, vals):
    """Run with the spec's corners' (vddh, vddl) replaced in order (a copy of the corner list)."""
    s = spec.load()
    saved = s["corners"]
    s["corners"] = [dict(c, vddh=h, vddl=l) for c, (h, l) in zip(saved, vals)]
    return saved


def t_ranges(M):
    spec, lf = M["spec"], M["libfmt"]
    n = len(spec.load()["corners"])
    base = [(1.80 - 0.2 * i, 0.30 - 0.03 * i) for i in range(n)]
    for order, vals in (("spec order", base), ("reversed", base[::-1])):
        saved = with_corners(spec, vals)
        try:
            lo, _ = spec.input_voltage_range("sky130_ulvls__lsbuf_rwcm_1")
            vin, vout = lf.voltage_ranges("sky130_ulvls__lsbuf_rwcm_1")
        finally:
            spec.load()["corners"] = saved
        case("spec.input_voltage_range low end (lowest VDDL)", lo, min(v[1] for v in vals), order)
        case("libfmt output_voltage_range", tuple(vout), (min(v[0] for v in vals), max(v[0] for v in vals)), order)
    # the grid: an index that does not increase is refused
    for vals in ([1, 3, 2], [3, 2, 1], [1, 1, 2]):
        import yaml
        d = yaml.safe_load(open(spec.PATH))
        d["characterisation"]["slews"] = vals
        tmp = os.path.join(os.environ.get("EXTREMES_WORK", "/tmp"), "spec_grid.yaml")
        os.makedirs(os.path.dirname(tmp), exist_ok=True)
        yaml.safe_dump(d, open(tmp, "w"))
        try:
            spec.load(tmp)
            got = "accepted"
        except spec.SpecError:
            got = "refused"
        case("spec characterisation.slews not increasing", got, "refused", str(vals))


def t_leak(M):
    cc = M["char_cell"]
    case("char_cell.leak_bound: P above the round-off bound", cc.leak_bound(5e-12, 1e-12, 1.0, "t"), 5e-12)
    case("char_cell.leak_bound: P below the round-off bound", cc.leak_bound(0.5e-12, 1e-12, 1.0, "t"), 1e-12)


def t_sweep(M):
    kb = M["kitbench"]
    import concurrent.futures as cf
    for thr in (0.09, 0.13, 0.27):
        for jobs in (1, 3):
            b = kb.Bench.__new__(kb.Bench)
            b.jobs = jobs
            b.sweep_point = lambda cell, v, t=thr: {"vddl": v, "ok": v >= t - 1e-9}
            with cf.ThreadPoolExecutor(jobs) as ex:
                best, fail, _ = b.sweep("c", 0.30, 0.05, ex)
            case(f"kitbench.Bench.sweep lowest full-swing VDDL (threshold {thr} V)", best and best["vddl"], thr,
                 f"{jobs} at a time")
            case(f"kitbench.Bench.sweep highest failing VDDL (threshold {thr} V)", fail, round(thr - 0.01, 2),
                 f"{jobs} at a time")


def t_phases(M):
    for a, b in ((10e-6, 30e-6), (30e-6, 10e-6)):
        case("report_compare_kit.kit_phase (4 x the slower delay)", M["report_compare_kit"].kit_phase(a, b), 1.2e-4,
             f"tpLH {a:g}, tpHL {b:g}")
        case("kit_compare.kit_phase (its check)", M["kit_compare"].kit_phase(a, b), 1.2e-4, f"tpLH {a:g}, tpHL {b:g}")


def t_kit_worst(M):
    kc = M["kit_compare"]

    class F:
        def __init__(self, kind):
            self.kind = kind

    class R:
        figs = [F("delay"), F("delay"), F("energy")]
    for errs in ((0.01, -0.03, 0.02), (-0.03, 0.01, 0.02)):
        lines = [(True, f"x figure={e}") for e in errs]
        case("kit_compare.worst |error| per kind", kc.worst(R, lines)["delay"], 0.03, str(errs[:2]))


def t_lib_arc(M):
    la = M["lib_arc"]
    for r, f in (([[1.0, 4.0]], [[2.0, 3.0]]), ([[2.0, 3.0]], [[1.0, 4.0]])):
        t = {"rise_transition": ([0], [0, 1], r), "fall_transition": ([0], [0, 1], f)}
        case("lib_arc.largest_transition", la.largest_transition(t), 4.0, f"rise {r}")


def t_report_check(M):
    rc = M["report_check"]
    for nums in (["1.5", "0.12345", "2"], ["2", "0.12345", "1.5"]):
        case("report_check.max_sig_digits", rc.max_sig_digits(nums), 5, "/".join(nums))
    for v in ([(1.5, 52.72), (1.5, 74.24), (1.5, 60.0)], [(1.5, 74.24), (1.5, 60.0), (1.5, 52.72)]):
        case("report_check.slew_range", rc.slew_range(v), (52.72, 74.24), "/".join(str(s) for _, s in v))


def run(root, build):
    M = load(root)
    t_block_pick(root)
    t_bank_lib(M, build)
    t_libfmt(M, build)
    t_ranges(M)
    t_leak(M)
    t_sweep(M)
    t_phases(M)
    t_kit_worst(M)
    t_lib_arc(M)
    t_report_check(M)
    bad = RESULTS.count(False)
    print(f"EXTREMES {len(RESULTS)} cases, {bad} wrong")
    return 1 if bad or not RESULTS else 0


def flips(root, build, path, work):
    """Each flip applied alone to a copy: the cases must fail."""
    bad, n = 0, 0
    for line in open(path):
        line = line.split("#", 1)[0].rstrip("\n")
        if not line.strip():
            continue
        f, old, new = [x.strip() for x in line.split(" | ")]
        n += 1
        d = os.path.join(work, f"flip{n:02d}")
        shutil.rmtree(d, ignore_errors=True)
        for sub in ("scripts", "spec"):
            shutil.copytree(os.path.join(root, sub), os.path.join(d, sub),
                            ignore=shutil.ignore_patterns("__pycache__"))
        text = open(os.path.join(d, f)).read()
        if text.count(old) != 1:
            print(f"FLIP {f}: '{old}' found {text.count(old)} times, not once FAIL")
            bad += 1
            continue
        open(os.path.join(d, f), "w").write(text.replace(old, new))
        r = subprocess.run([sys.executable, os.path.abspath(__file__), "--root", d, "--build", build],
                           capture_output=True, text=True, env=dict(os.environ, EXTREMES_WORK=d))
        wrong = [ln for ln in r.stdout.splitlines() if ln.endswith(" FAIL")]
        ok = r.returncode != 0 and wrong
        bad += not ok
        print(f"FLIP {f}: '{old}' -> '{new}': {'caught' if ok else 'NOT CAUGHT'}"
              + (f" ({len(wrong)} wrong picks, first: {wrong[0][:150]})" if wrong else f" (rc {r.returncode})"))
    print(f"FLIPS {n} flips, {bad} not caught")
    return 1 if bad or not n else 0


def main(argv):
    root = os.path.abspath(os.path.join(HERE, "..", ".."))
    build = None
    fl = work = None
    while argv:
        k = argv.pop(0)
        if k == "--root":
            root = os.path.abspath(argv.pop(0))
        elif k == "--build":
            build = os.path.abspath(argv.pop(0))
        elif k == "--flips":
            fl = argv.pop(0)
        elif k == "--work":
            work = os.path.abspath(argv.pop(0))
        else:
            sys.exit(__doc__)
    build = build or os.path.join(root, "build")
    if fl:
        if not work:
            sys.exit(__doc__)
        return flips(root, build, fl, work)
    return run(root, build)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
