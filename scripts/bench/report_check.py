#!/usr/bin/env python3
"""Every figure of reports/liberty.md and reports/block.md against its source.

A figure is a number in the report's text (outside `code spans`; digits that
are part of a name, such as met4, 5_2_route, X[11] or tt_025C_1v80, are not
figures on their own). Each one is claimed by a rule that names its source and
judges it; a figure no rule claims fails ("no source"), so a new figure needs
a rule before the report can pass. Two kinds of judgement:
- re-read: a measured quantity re-read from where this run wrote it (Liberty,
  spec, LEF, GDS, the block flow's logs and STA reports, the characteriser's
  decks); the printed figure must be that value rounded to the
  digits it shows (a stale figure fails);
- bench: a simulated figure compared with the independent bench, relative
  error (report - bench) / |bench| through spec.gate on the row of check
  `reports` (metric figure, tolerance bench_report). liberty.md's table
  figures are also re-read from the committed Liberty (they are its centre
  entries), so they fail when stale as well as when wrong.

Sources of liberty.md: liberty/sky130_ulvls__<corner>.lib (libread); the
leaf bench build/bench/<cell>/<corner>.json written by scripts/bench/
lib_bench.py sim (keys read: grid.points, arcs.<pin>[].si/li and the four
timing and two power entries at the centre point, caps.A.rise, leakage[].state
and .power; SI units); the spec's characterisation grid; the decks the
characteriser ran (build/<cell>/char/<corner>_runs/a_s*.spice); scripts/checks/lib_arc.py's verdicts
(build/results/lib/arc/<cell>.log) and decks (build/<cell>/libarc/).
Sources of block.md: build/block/flow_check.log, build/results/block/
{route,drc,lvs,sta}.log, build/block/sta/{in_use.sdc,drv.rpt}, the routed
netlist 6_final.v, lef/sky130_ulvls__bank32.lef and the bank32 GDS
(prBoundary), lef/sky130_ulvls.lef (site), the kit hd LEF, the spec.

usage:
  report_check.py liberty <liberty.md> [--clean <clean.md>]
  report_check.py block <block.md> [--clean <clean.md>]
      with --clean (a damaged copy against the report it was made from):
      exit 1 only on a failing figure the clean report does not have
  report_check.py damage <report.md> <out.md> <line-regex> <n>
      a copy with the n-th figure (1-based) of the first line matching
      line-regex doubled (the check must reject it).
Exit 1 on any failing figure.
"""
import glob
import json
import os
import re
import sys
from decimal import Decimal

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import lib_bench  # noqa: E402  (the spec's characterisation grid)
import libread  # noqa: E402
import ngs  # noqa: E402
from ngs import spec  # noqa: E402

ROOT = ngs.ROOT
B = os.path.join(ROOT, "build")
R = os.path.join(B, "results")
LIB = "sky130_ulvls"
# a number standing alone: not glued to a name (met4, 5_2_route, X[11]),
# a range or date (67-112), a power (um^2) or a path
NUM = re.compile(r"(?<![\w.\[/^=-])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![\w\[\]]|\.\d)")
CODE = re.compile(r"`[^`\n]*`")
SI = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fJ": 1e-15, "pJ": 1e-12,
      "pW": 1e-12, "nW": 1e-9, "fF": 1e-15, "pF": 1e-12, "V": 1, "um": 1, "C": 1}
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# ------------------------------------------------------------------ verdicts
class Verdicts:
    def __init__(self, report, out=print):
        self.report, self.rows, self.out = report, [], out

    def add(self, label, shown, ok, source, detail=""):
        self.rows.append((label, shown, bool(ok), source, detail))

    def reread(self, label, shown, value, source, scale=1.0):
        """shown (the printed number) against value / scale rounded to the digits shown."""
        if value is None:
            return self.add(label, shown, False, source, "no value in the source")
        ok = rounds_to(shown, value / scale)
        self.add(label, shown, ok, source, f"source {value / scale:.6g}" + ("" if ok else " (stale or wrong)"))

    def bench(self, label, shown_si, bench_si, source, cell, corner):
        rows = [r for r in spec.limits("reports", cell, corner) if r["metric"] == "figure"]
        if bench_si is None or not rows:
            return self.add(label, f"{shown_si:.4g}", False, source,
                            "no bench value" if bench_si is None else "no reports row in the spec")
        err = (shown_si - bench_si) / abs(bench_si)
        res = [spec.gate(r, err) for r in rows]
        self.add(label, f"{shown_si:.4g}", all(ok for ok, _ in res), source,
                 f"bench {bench_si:.4g}, error {err * 100:+.2f} % (" + "; ".join(t for _, t in res) + ")")

    def finish(self):
        """Print every judgement; the labels of the failed ones."""
        failed = set()
        for label, shown, ok, source, detail in self.rows:
            if not ok:
                failed.add(label)
            self.out(f"REPORT {self.report} {label} = {shown}: {'ok' if ok else 'FAIL'} [{source}] {detail}".rstrip())
        self.out(f"REPORT {self.report}: {len(self.rows)} judgements, {sum(not r[2] for r in self.rows)} failed")
        return failed



def max_sig_digits(numbers):
    """The most significant digits of any of the numbers (texts); 0 for none
    (scripts/checks/extremes.py)."""
    return max((len(Decimal(x).normalize().as_tuple().digits) for x in numbers), default=0)


def slew_range(viol):
    """(smallest, largest) violating slew of drv.rpt's (limit, slew) pairs
    (scripts/checks/extremes.py)."""
    return min(s for _, s in viol), max(s for _, s in viol)

def rounds_to(shown, value):
    """True when value, rounded to the last digit of the printed number shown, is shown."""
    d = Decimal(shown.replace("+", ""))
    half = Decimal(5).scaleb(d.as_tuple().exponent - 1)
    return abs(float(d) - value) <= float(half) * (1 + 1e-9) + 1e-12 * abs(value)


def quantity(text):
    """'6.49 us' -> (shown '6.49', SI value)."""
    m = re.fullmatch(r"\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*(\w+)\s*", text)
    if not m or m.group(2) not in SI:
        raise ValueError(f"not a quantity with a unit: {text!r}")
    return m.group(1), float(m.group(1)) * SI[m.group(2)]


# ------------------------------------------------------------------ the rule engine
def judge(text, rules, verdicts):
    """Run every rule over text (code spans included: a rule may quote one);
    fail each figure outside code spans that no rule's match covers."""
    blank = CODE.sub(lambda m: " " * len(m.group(0)), text)
    claimed = []
    for rx, fn in rules:
        for m in re.finditer(rx, text, re.M):
            claimed.append(m.span())
            fn(m)
    for m in NUM.finditer(blank):
        if not any(a <= m.start() and m.end() <= b for a, b in claimed):
            line = text.count("\n", 0, m.start()) + 1
            ctx = text[max(0, m.start() - 30):m.end() + 30].replace("\n", " ")
            verdicts.add(f"line {line} figure", m.group(0), False, "no source", f"(no rule names its source: ...{ctx}...)")


def nums(s):
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


def read_lib(corner, cache={}):
    path = os.path.join(ROOT, "liberty", f"{LIB}__{corner}.lib")
    if path not in cache:
        cache[path] = libread.read(path)
    return cache[path]


def arc(cg, pin, kind):
    got = [g for g in cg.one("pin", "X").find(kind) if g.attrs.get("related_pin") == pin]
    if len(got) != 1:
        raise ValueError(f"{cg.name}: {len(got)} {kind} groups related to {pin}")
    return got[0]


def centre(tab):
    i1, i2, v = tab
    return v[len(i1) // 2][len(i2) // 2]


def leak(cg, when):
    for g in cg.find("leakage_power"):
        if g.attrs.get("when", "").replace(" ", "") == when:
            return g.num("value")
    return None


# ------------------------------------------------------------------ liberty.md
def bench_json(cell, corner):
    p = os.path.join(B, "bench", cell, f"{corner}.json")
    return (json.load(open(p)) if os.path.exists(p) else None), os.path.relpath(p, ROOT)


def bench_point(d, pin):
    """The bench's centre point of an arc (grid.points[1] of lib_bench.py)."""
    si, li = d["grid"]["points"][1]
    pts = [p for p in d["arcs"].get(pin, []) if (p["si"], p["li"]) == (si, li)]
    return pts[0] if len(pts) == 1 else None


def bench_leak(d, state):
    got = [x["power"] for x in d["leakage"] if x["state"] == state]
    return got[0] if len(got) == 1 else None


def check_liberty(path, out=print):
    V = Verdicts(os.path.relpath(path, ROOT), out)
    text = open(path).read()
    slews, loads, sleeps, _ = lib_bench.grid()
    corners = spec.corners("characterise")
    shifters = spec.get("groups.shifters")
    tt = next(k for k, c in corners.items() if c["process"] == "tt")
    gridsrc = "spec characterisation"

    def r_timeunit(m):
        for k in corners:
            V.reread(f"time unit ({k})", m.group(1), SI[read_lib(k).attrs["time_unit"][1:]] / 1e-9,
                     f"liberty/{LIB}__{k}.lib time_unit")

    def r_sig(m):
        n = int(m.group(1))
        worst = max_sig_digits(x for k in corners
                               for vals in re.findall(r"values\s*\((.*?)\)\s*;", open(os.path.join(
                                   ROOT, "liberty", f"{LIB}__{k}.lib")).read(), re.S)
                               for x in re.findall(r"[-+]?\d[\d.]*(?:e[-+]?\d+)?", vals))
        V.add("significant digits", m.group(1), worst <= n, "every table value of the committed Liberty",
              f"at most {worst} digits found")

    def r_thresholds(m):
        lib = read_lib(tt)
        for i, a in enumerate(("input_threshold_pct_rise", "output_threshold_pct_rise")):
            V.reread(f"delay threshold ({a})", m.group(1 + i), lib.num(a), f"liberty/{LIB}__{tt}.lib {a}")
        for i, a in enumerate(("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise")):
            V.reread(f"transition threshold ({a})", m.group(3 + i), lib.num(a), f"liberty/{LIB}__{tt}.lib {a}")

    def r_half(m):
        V.reread("delay threshold (input_threshold_pct_fall)", m.group(1), read_lib(tt).num("input_threshold_pct_fall"),
                 f"liberty/{LIB}__{tt}.lib")

    def r_indices(m):
        got_s, got_l = nums(m.group(1)), nums(m.group(2))
        for i, (a, b) in enumerate(zip(got_s, slews)):
            V.reread(f"slew index {i}", f"{a:g}", b, gridsrc, 1e-9)
        for i, (a, b) in enumerate(zip(got_l, loads)):
            V.reread(f"load index {i}", f"{a:g}", b, gridsrc, 1e-12)
        V.add("index lengths", f"{len(got_s)} x {len(got_l)}", (len(got_s), len(got_l)) == (len(slews), len(loads)),
              gridsrc)
        def equal(got, want):
            return len(got) == len(want) and all(abs(a - b) <= 1e-9 * abs(b) for a, b in zip(got, want))
        same = all(equal(t[0], [s / 1e-9 for s in slews]) and equal(t[1], [x / 1e-12 for x in loads])
                   for k in corners for c in shifters
                   for t in [arc(read_lib(k).one("cell", c), "A", "timing").one("cell_rise").table()])
        V.add("indices of every shifter's Liberty", "table", same, "committed Liberty A->X index_1/index_2")

    def r_centre(m):
        ic, jc = len(slews) // 2, len(loads) // 2
        V.reread("centre slew", m.group(1), slews[ic], gridsrc, 1e-9)
        V.reread("centre load", m.group(2), loads[jc], gridsrc, 1e-12)
        V.add("centre entry", f"[{m.group(3)}][{m.group(4)}]", (int(m.group(3)), int(m.group(4))) == (ic, jc), gridsrc)

    def r_row(m):
        cell, corner = f"{LIB}__{m.group(1)}", m.group(2)
        cols = [c.strip() for c in m.group(3).split("|")]
        if cell not in shifters or corner not in corners or len(cols) != 7:
            return V.add(f"{m.group(1)} {corner} row", "|".join(cols), False, "table", "unknown cell/corner or columns")
        lib = read_lib(corner)
        u = libread.units(lib)
        cg = lib.one("cell", cell)
        t, p = arc(cg, "A", "timing"), arc(cg, "A", "internal_power")
        d, dsrc = bench_json(cell, corner)
        bp = bench_point(d, "A") if d else None
        iso = "SLEEP" in [pg.name for pg in cg.find("pin")]
        st0, st1 = ({"A": 0, "SLEEP": 0}, {"A": 1, "SLEEP": 0}) if iso else ({"A": 0}, {"A": 1})
        w0, w1 = ("!A&!SLEEP", "A&!SLEEP") if iso else ("!A", "A")
        figs = []
        for k, col in zip(ENTRIES, cols[:4]):
            figs.append((k, col, centre(t.one(k).table()) * u["t"], bp and bp.get(k)))
        e = re.fullmatch(r"(\S+) / (\S+) (\w+)", cols[4])
        lk = re.fullmatch(r"(\S+) / (\S+) (\w+)", cols[5])
        figs += [("rise_power", f"{e.group(1)} {e.group(3)}", centre(p.one("rise_power").table()) * u["e"],
                  bp and bp.get("rise_power")),
                 ("fall_power", f"{e.group(2)} {e.group(3)}", centre(p.one("fall_power").table()) * u["e"],
                  bp and bp.get("fall_power")),
                 ("leakage A=0", f"{lk.group(1)} {lk.group(3)}", (leak(cg, w0) or float("nan")) * u["p"],
                  d and bench_leak(d, st0)),
                 ("leakage A=1", f"{lk.group(2)} {lk.group(3)}", (leak(cg, w1) or float("nan")) * u["p"],
                  d and bench_leak(d, st1)),
                 ("A rise_capacitance", cols[6], cg.one("pin", "A").num("rise_capacitance") * u["c"],
                  d and d["caps"]["A"]["rise"])]
        for k, col, libv, benchv in figs:
            shown, si = quantity(col)
            unit = col.split()[-1]
            V.reread(f"{m.group(1)} {corner} {k}", shown, libv, f"liberty/{LIB}__{corner}.lib centre", SI[unit])
            V.bench(f"{m.group(1)} {corner} {k}", si, benchv, dsrc if d else f"{dsrc} missing", cell, corner)

    def r_iso_head(m):
        for i, (a, b) in enumerate(zip(nums(m.group(1)), sleeps)):
            V.reread(f"SLEEP slew index {i}", f"{a:g}", b, gridsrc, 1e-9)

    def r_iso_row(m):
        corner = m.group(1)
        cell = next(c for c in shifters if "iso" in c)
        lib = read_lib(corner)
        u = libread.units(lib)
        cg = lib.one("cell", cell)
        t = arc(cg, "SLEEP", "timing")
        d, dsrc = bench_json(cell, corner)
        bp = bench_point(d, "SLEEP") if d else None
        lk = re.fullmatch(r"(\S+) / (\S+) (\w+)", m.group(4).strip())
        figs = [("SLEEP->X cell_rise", m.group(2), centre(t.one("cell_rise").table()) * u["t"], bp and bp.get("cell_rise")),
                ("SLEEP->X cell_fall", m.group(3), centre(t.one("cell_fall").table()) * u["t"], bp and bp.get("cell_fall")),
                ("leakage SLEEP=1 A=0", f"{lk.group(1)} {lk.group(3)}", leak(cg, "!A&SLEEP") * u["p"],
                 d and bench_leak(d, {"A": 0, "SLEEP": 1})),
                ("leakage SLEEP=1 A=1", f"{lk.group(2)} {lk.group(3)}", leak(cg, "A&SLEEP") * u["p"],
                 d and bench_leak(d, {"A": 1, "SLEEP": 1}))]
        for k, col, libv, benchv in figs:
            shown, si = quantity(col)
            V.reread(f"iso {corner} {k}", shown, libv, f"liberty/{LIB}__{corner}.lib centre", SI[col.split()[-1]])
            V.bench(f"iso {corner} {k}", si, benchv, dsrc if d else f"{dsrc} missing", cell, corner)

    def char_decks():
        return sorted(glob.glob(os.path.join(B, f"{LIB}__*", "char", "*_runs", "a_s*.spice")))

    def r_options(m):
        decks = char_decks()
        opts = {re.search(r"^\.option .*$", open(f).read(), re.M).group(0) for f in decks}
        V.add("solver options", m.group(1), bool(decks) and opts == {m.group(1)},
              "build/<cell>/char/<corner>_runs/a_s*.spice", f"found {sorted(opts)}")

    def r_maxstep(m):
        decks = char_decks()
        steps = {re.search(r"^tran (\S+) ", open(f).read(), re.M).group(1) for f in decks}
        V.add("characterisation max step", f"{m.group(1)} ns", bool(decks) and steps == {f"{m.group(1)}n"},
              "build/<cell>/char/<corner>_runs/a_s*.spice tran lines", f"found {sorted(steps)}")

    def r_slewidx(m):
        V.reread("VDDL of the driver", m.group(1), corners[tt]["vddl"], f"spec corner {tt}")
        V.reread("VDDL of the core", m.group(2), corners[tt]["vddl"], f"spec corner {tt}")

    def r_loadidx(m):
        n = len(re.findall(r"PIN A\[\d+\]", open(os.path.join(ROOT, "lef", f"{LIB}__bank32.lef")).read()))
        V.reread("bank width", m.group(1), n, "lef/sky130_ulvls__bank32.lef A pins")

    def r_tapfill(m):
        cells = spec.get("groups.deviceless")
        ok = all(read_lib(k).one("cell", c).num("cell_leakage_power") == 0 for k in corners for c in cells)
        V.add("tap/fill leakage", m.group(1), ok and float(m.group(1)) == 0, "committed Liberty cell_leakage_power")

    def r_libarc(m):
        logs = {c: os.path.join(R, "lib", "arc", f"{c}.log") for c in shifters}
        txt = {c: open(p).read() if os.path.exists(p) else "" for c, p in logs.items()}
        heads = [h for t in txt.values() for h in re.findall(
            r"slew (\S+) x (\S+) s, load (\S+) x (\S+) F \((\d)/(\d) from index (\d) to (\d)", t)]
        src = "build/results/lib/arc/<cell>.log"
        if len(heads) != len(shifters) * len(corners):
            return V.add("lib_arc runs", str(len(heads)), False, src, f"{len(shifters) * len(corners)} expected")
        for i, (lbl, scale) in enumerate((("slew", 1e-6), ("load", 1e-15))):
            vals = {float(h[2 * i]) * float(h[2 * i + 1]) for h in heads}
            V.add(f"lib_arc {lbl}", m.group(1 + i), len(vals) == 1 and rounds_to(m.group(1 + i), vals.pop() / scale), src)
        fr = {(h[4], h[5], h[6], h[7]) for h in heads}
        V.add("lib_arc position", f"{m.group(3)}/{m.group(4)} index {m.group(5)} to {m.group(6)}",
              fr == {(m.group(3), m.group(4), m.group(5), m.group(6))}, src)

    def states(m):
        pass     # logic levels (A=0, SLEEP = 1): states, not figures

    rules = [
        (r"time unit (\d+) ns", r_timeunit),
        (r"rounded to (\d+) significant digits", r_sig),
        (r"delays (\d+) %-(\d+) %, transitions (\d+)-(\d+) %", r_thresholds),
        (r"before A reaches (\d+) %", r_half),
        (r"X's (\d+) % crossing", r_half),
        (r"Table indices: input slew ([\d., ]+) ns; load ([\d., ]+) pF\.", r_indices),
        (r"Centre of the table: slew (\S+) ns, load (\S+) pF \(entry \[(\d+)\]\[(\d+)\]\)", r_centre),
        (r"^\| (lsbuf_\w+) \| (\w+) \| (.*) \|$", r_row),
        (r"SLEEP slews ([\d., ]+) ns\)", r_iso_head),
        (r"^\| ((?:tt|ss|ff)_\w+) \| (\S+ \w+) \| (\S+ \w+) \| (.*) \|$", r_iso_row),
        (r"`(\.option [^`]*)`", r_options),
        (r"max step (\d+) ns \(scripts/char/arc_tb\.spice\)", r_maxstep),
        (r"a strong (\S+) V driver up to beyond a kit inv_1 at FO4 in a (\S+) V core", r_slewidx),
        (r"with fanout in a (\d+)-bit bank\.", r_loadidx),
        (r"Tap/fill: (\d+) because", r_tapfill),
        (r"at slew (\S+) us, load (\S+) fF \((\d)/(\d) of the way from index (\d) to (\d) in both\)", r_libarc),
        (r"\b(?:A|SLEEP)\s*=\s*[01](?![.\d])", states),
        (r"20-80 %", states),       # the threshold names of a transition
    ]
    judge(text, rules, V)
    return V.finish()


# ------------------------------------------------------------------ block.md
def check_block(path, out=print):
    V = Verdicts(os.path.relpath(path, ROOT), out)
    text = open(path).read()
    rb = os.path.join(R, "block")
    src = {n: os.path.join(rb, f"{n}.log") for n in ("route", "drc", "lvs", "sta")}
    logs = {n: open(p).read() if os.path.exists(p) else "" for n, p in src.items()}
    flow = os.path.join(B, "block", "flow_check.log")
    logs["flow"] = open(flow).read() if os.path.exists(flow) else ""
    for n, t in logs.items():
        if not t:
            V.add(f"source {n}", "log", False, src.get(n, flow), "missing: run make test-block first")
    sdc = os.path.join(B, "block", "sta", "in_use.sdc")
    sdc_t = open(sdc).read() if os.path.exists(sdc) else ""
    final_v = os.path.join(B, "block", "flow", "results", "sky130hd", "ulvls_demo", "base", "6_final.v")
    lef32 = open(os.path.join(ROOT, "lef", f"{LIB}__bank32.lef")).read()
    sta_c = spec.corners("block_sta")
    flow_c = spec.corner(spec.get("block.flow_corner"))

    def find(name, rx, cast=float):
        m = re.search(rx, logs[name], re.M)
        return cast(m.group(1)) if m else None

    def r_design(m):
        V.reread("bus width", m.group(1), len(re.findall(r"PIN A\[\d+\]", lef32)), "lef/sky130_ulvls__bank32.lef A pins")
        fv = open(final_v).read() if os.path.exists(final_v) else ""
        flops = re.findall(r"sky130_fd_sc_hd__df\w+\s+\\?(\w+)(?:\[\d+\])?\$_DFF", fv)
        V.reread("bus flops", m.group(2), flops.count("q"), "6_final.v q flip-flops")
        leaf = re.search(r"leaf cells placed: (.*)", logs["route"])
        placed = dict(re.findall(r"(\w+) (\d+)", leaf.group(1))) if leaf else {}
        nshift = sum(int(v) for k, v in placed.items() if k.startswith("lsbuf"))
        V.reread("leaf shifters (VDDL inputs)", m.group(3), nshift, "route.log leaf cells placed")
        V.reread("leaf flops", m.group(4), flops.count("qs"), "6_final.v qs flip-flops")
        V.reread("shifted bits", m.group(5), find("sta", r"\((\d+) shifter arcs timed\)"), "sta.log shifter arcs timed")
        V.add("parity flop", "1", flops.count("par") == 1, "6_final.v par flip-flop")
        V.reread("logic supply", m.group(6), flow_c["vddh"], "spec block.flow_corner VDDH")

    def r_row(m):
        site = re.search(r"SITE sky130_ulvls_dbl.*?SIZE ([\d.]+) BY ([\d.]+)", open(
            os.path.join(ROOT, "lef", f"{LIB}.lef")).read(), re.S)
        V.reread("double row height", m.group(1), float(site.group(2)) if site else None, "lef/sky130_ulvls.lef site")

    def r_clock(m):
        per = float(spec.get("block.clock.period")) * 1e-9
        V.reread("clock period", m.group(1), per, "spec block.clock.period", 1e-6)
        V.reread("clock frequency", m.group(2), 1 / per, "spec block.clock.period", 1e3)
        V.reread("VDDL", m.group(3), flow_c["vddl"], "spec block.flow_corner VDDL")

    def r_intro(m):
        tr = re.findall(r"^set_input_transition ([\d.]+)", sdc_t, re.M)
        V.reread("input transition", m.group(1), float(tr[0]) if tr and len(set(tr)) == 1 else None,
                 "build/block/sta/in_use.sdc", 1000.0)
        der = [float(x) for x in (re.findall(r"^set_timing_derate -early ([\d.]+)", sdc_t, re.M)
                                  + re.findall(r"^set_timing_derate -late ([\d.]+)", sdc_t, re.M))]
        V.reread("early derate", m.group(2), der[0] if len(der) == 2 else None, "build/block/sta/in_use.sdc")
        V.reread("late derate", m.group(3), der[1] if len(der) == 2 else None, "build/block/sta/in_use.sdc")

    def count(label, rx, log):
        def fn(m):
            V.reread(label, m.group(1), find(log, rx), f"{log}.log")
        return fn

    def r_place(m):
        V.reread("unplaced", m.group(1), find("route", r"unplaced instances: (\d+) of"), "route.log")
        V.reread("instances", m.group(2), find("route", r"unplaced instances: \d+ of (\d+)"), "route.log")
        V.add("check_placement", "passes", "BLOCK check_placement ok" in logs["route"], "route.log")

    def r_leaf(m):
        leaf = re.search(r"leaf cells placed: (.*)", logs["route"])
        placed = {k: int(v) for k, v in re.findall(r"(\w+) (\d+)", leaf.group(1))} if leaf else {}
        for cells, n in ((("lsbuf_wcm_1", "lsbuf_rwcm_1", "lsbuf_rwcm_iso_1", "tie_1"), m.group(1)),
                         (("tap_1",), m.group(2)), (("fill_1", "fill_2", "fill_4"), m.group(3))):
            for c in cells:
                V.reread(f"{c} placed", n, placed.get(c), "route.log leaf cells placed")
        V.add("double rows", "even", bool(leaf) and "all on even double rows: yes" in leaf.group(0), "route.log")

    def r_supply(m):
        ok = all(f"BLOCK power grid {n}: all shapes connected" in logs["route"] for n in ("VDD", "VSS", "VDDL"))
        V.add("power grid", "connected", ok, "route.log")
        V.reread("VDDL via2", m.group(1), find("route", r"VDDL via2 onto leaf straps: (\d+) vias"), "route.log")
        V.reread("leaf straps", m.group(2), find("route", r"VDDL via2 onto leaf straps: \d+ vias, (\d+) leaf"), "route.log")
        V.reread("bank32 VDDL grid vias", m.group(3), find("route", r"u_bank VDDL pin: (\d+) grid vias"), "route.log")

    def r_lvs(m):
        V.add("LVS", "match", "Final result: Circuits match uniquely." in logs["lvs"], "lvs.log")
        V.reread("LVS devices", m.group(1), find("lvs", r"match \((\d+) devices\)"), "lvs.log")

    def r_sta_head(m):
        ss = next(c for c in sta_c.values() if c["process"] == "ss")
        kit = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
        none = not glob.glob(os.path.join(kit, f"sky130_fd_sc_hd__ss_{int(ss['temp']):03d}C*.lib"))
        V.add("kit ss Liberty at our temperature", f"{m.group(1)} C", none and float(m.group(1)) == ss["temp"],
              f"spec corner {ss['name']} temp, kit {kit}", "absent" if none else "present")

    def r_sta_tr(m):
        tr = re.findall(r"^set_input_transition ([\d.]+)", sdc_t, re.M)
        V.reread("STA input transition", m.group(1), float(tr[0]) if tr else None, "build/block/sta/in_use.sdc")
        der = re.findall(r"^set_timing_derate -(?:early|late) ([\d.]+)", sdc_t, re.M)
        V.reread("STA early derate", m.group(2), float(der[0]) if len(der) == 2 else None, "in_use.sdc")
        V.reread("STA late derate", m.group(3), float(der[1]) if len(der) == 2 else None, "in_use.sdc")

    def r_sta_row(m):
        proc = m.group(1)
        k = next((n for n, c in sta_c.items() if c["process"] == proc), None)
        if k is None:
            return V.add(f"STA {proc}", proc, False, "spec runs block_sta", "no corner of that process")
        for i, inst in enumerate(("u_wcm", "u_rwcm", "u_iso")):
            shown, si = quantity(m.group(2 + i))
            d = find("sta", rf"BLOCK {k} A->X {inst}\s+([\d.]+) ns")
            V.reread(f"{proc} {inst} A->X", shown, None if d is None else d * 1e-9, "sta.log", 1e-6)
        shown, si = quantity(m.group(5))
        d = find("sta", rf"BLOCK {k} bank32 worst A->X ([\d.]+) ns")
        V.reread(f"{proc} bank32 worst A->X", shown, None if d is None else d * 1e-9, "sta.log", 1e-6)
        at = find("sta", rf"BLOCK {k} bank32 worst A->X [\d.]+ ns at u_bank/(\S+)", str)
        V.add(f"{proc} bank32 worst bit", m.group(6), at == m.group(6), "sta.log", f"found {at}")
        wp = re.search(rf"BLOCK {k} worst path: (\S+) -> (\S+), slack ([-\d.]+) ns", logs["sta"])
        ok = bool(wp) and wp.group(1) == m.group(7) and wp.group(2).startswith(m.group(8) + "$")
        V.add(f"{proc} worst path", f"{m.group(7)} -> {m.group(8)}", ok, "sta.log", wp.group(0) if wp else "")
        V.reread(f"{proc} worst slack", m.group(9), float(wp.group(3)) * 1e-9 if wp else None, "sta.log", 1e-6)

    def r_drv(m):
        for i, met in enumerate(("max_slew_violations", "max_cap_violations", "max_fanout_violations")):
            V.reread(met, m.group(1 + i), find("sta", rf"BLOCK {met} (\d+)"), "sta.log")

    def r_drvlist(m):
        rpt = os.path.join(B, "block", "sta", "drv.rpt")
        viol = [(float(a), float(b)) for a, b in re.findall(r"^\S+\s+([\d.]+)\s+([\d.]+)\s+-[\d.]+ \(VIOLATED\)",
                                                           open(rpt).read() if os.path.exists(rpt) else "", re.M)]
        src = "build/block/sta/drv.rpt"
        if not viol:
            return V.add("max-slew list", "drv.rpt", False, src, "no violation listed")
        lo, hi = slew_range(viol)
        V.reread("smallest violating slew", m.group(1), lo, src)
        V.reread("largest violating slew", m.group(2), hi, src)
        lims = sorted({lim for lim, _ in viol})
        said = [g for g in (m.group(3), m.group(4), m.group(5)) if g]
        V.add("max-slew limits", " / ".join(said) + " ns",
              len(lims) == len(said) and all(rounds_to(a, b) for a, b in zip(said, lims)), src, f"found {lims}")

    def r_area(m):
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", lef32)
        w, h = (float(size.group(1)), float(size.group(2))) if size else (None, None)
        gds = os.path.join(B, f"{LIB}__bank32", f"{LIB}__bank32.gds")
        try:
            import klayout.db as kdb
            ly = kdb.Layout()
            ly.read(gds)
            pr = [li for li in ly.layer_indexes() if (ly.get_info(li).layer, ly.get_info(li).datatype) == (235, 4)]
            bb = ly.top_cell().dbbox_per_layer(pr[0]) if pr else None
            gw, gh = (bb.width(), bb.height()) if bb else (None, None)
        except Exception as e:          # noqa: BLE001 (reported as a failed source)
            gw = gh = None
            V.add("bank32 GDS", gds, False, "klayout", str(e))
        bits = len(re.findall(r"PIN A\[\d+\]", lef32))
        V.reread("bank32 width (LEF)", m.group(1), w, "lef/sky130_ulvls__bank32.lef SIZE")
        V.reread("bank32 height (LEF)", m.group(2), h, "lef/sky130_ulvls__bank32.lef SIZE")
        V.reread("bank32 width (GDS)", m.group(1), gw, "bank32 GDS prBoundary")
        V.reread("bank32 height (GDS)", m.group(2), gh, "bank32 GDS prBoundary")
        a = w * h if w else None
        V.reread("bank32 area", m.group(3), a, "LEF SIZE")
        V.reread("area per bit", m.group(4), a / bits if a else None, "LEF SIZE / A pins")
        kl = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef",
                          "sky130_fd_sc_hd.lef")
        ks = re.search(r"MACRO sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4\s.*?SIZE ([\d.]+) BY ([\d.]+)",
                       open(kl).read() if os.path.exists(kl) else "", re.S)
        kw, kh = (float(ks.group(1)), float(ks.group(2))) if ks else (None, None)
        V.reread("kit cells", m.group(5), bits, "bank32 A pins")
        V.reread("kit cell width", m.group(6), kw, "kit hd LEF SIZE")
        V.reread("kit cell height", m.group(7), kh, "kit hd LEF SIZE")
        V.reread("kit cell area", m.group(8), kw * kh if kw else None, "kit hd LEF SIZE")
        V.reread("kit area for the bank", m.group(9), bits * kw * kh if kw else None, "kit hd LEF SIZE x bits")
        V.reread("bank / kit area", m.group(10), a / (bits * kw * kh) if a and kw else None, "the two above")

    rules = [
        (r"a (\d+)-bit VDDL bus -> [\s\S]*?->\s+(\d+) flops; (\d+) VDDL inputs -> [\s\S]*?-> (\d+) flops; XOR-reduction of all "
         r"(\d+) shifted bits\s+into a parity flop\. ([\d.]+) V logic", r_design),
        (r"draw a ([\d.]+) um row's", r_row),
        (r"Clock (\d+) us \((\d+) kHz; spec `block\.clock\.period`\): at VDDL = ([\d.]+) V", r_clock),
        (r"with the spec's SDC \((\d+) us input\s+transition,\s+derates ([\d.]+) / ([\d.]+)\)", r_intro),
        (r"\| router violations \(final\) \| (\d+); `5_route_drc\.rpt`: (\d+) items \|",
         lambda m: (count("router violations", r"router violations \(final iteration\): (\d+)", "route")(m),
                    V.reread("route DRC items", m.group(2), find("route", r"5_route_drc\.rpt items: (\d+)"),
                             "route.log"))),
        (r"\| antenna violations \| (\d+) ", count("antenna violations", r"BLOCK antenna violations: (\d+)", "route")),
        (r"passes; (\d+) of (\d+) instances unplaced", r_place),
        (r"wcm, rwcm, iso, tie: (\d+) each; tap_1: (\d+); fill_1, fill_2, fill_4: (\d+) each; all on even double rows",
         r_leaf),
        (r"all shapes connected \(check_power_grid\); (\d+) VDDL via2 on the (\d+) leaf straps; (\d+) grid vias",
         r_supply),
        (r"Circuits match uniquely \((\d+) devices\)", r_lvs),
        (r"\| Magic drc\(full\), merged `6_final\.gds` \| (\d+) \|",
         count("Magic drc(full)", r"^DRC ulvls_demo (\d+)", "drc")),
        (r"\| kit KLayout deck \(feol, beol, offgrid\) \| (\d+) \|",
         count("kit KLayout deck", r"^KDRC ulvls_demo (\d+)", "drc")),
        (r"the kit has no ss (\d+) C hd Liberty", r_sta_head),
        (r"the input transition (\d+) ns and the derates\s+([\d.]+) / ([\d.]+) as OpenSTA held them", r_sta_tr),
        (r"^\| (tt|ss|ff) \| ([\d.]+ \w+) \| ([\d.]+ \w+) \| ([\d.]+ \w+) \| ([\d.]+ \w+) \((X\[\d+\])\) \| "
         r"(\S+) -> (\w+) flop, slack ([-\d.]+) us \|$", r_sta_row),
        (r"\(`sta\.log`\): (\d+) max-slew violations, (\d+)\s+max-capacitance, (\d+) max-fanout", r_drv),
        (r"slews ([\d.]+) to ([\d.]+) ns against (?:a limit of ([\d.]+)|limits of ([\d.]+) / ([\d.]+)) ns", r_drvlist),
        (r"bank32 is ([\d.]+) x ([\d.]+) um = ([\d.]+) um\^2 =\s+\*\*([\d.]+) um\^2 per bit\*\*; (\d+) x kit "
         r"`lpflow_lsbuf_lh_isowell_4` \(([\d.]+) x ([\d.]+) =\s+([\d.]+) um\^2\) = ([\d.]+) um\^2, so the bank is "
         r"([\d.]+) x", r_area),
    ]
    judge(text, rules, V)
    return V.finish()


# ------------------------------------------------------------------ the max-step claim
def damage(path, out, line_rx, n):
    lines = open(path).read().split("\n")
    for i, ln in enumerate(lines):
        if re.search(line_rx, ln):
            blank = CODE.sub(lambda m: " " * len(m.group(0)), ln)
            figs = list(NUM.finditer(blank))
            if len(figs) < n:
                sys.exit(f"damage: line {i + 1} holds {len(figs)} figures")
            f = figs[n - 1]
            d = Decimal(f.group(0)) * 2
            lines[i] = ln[:f.start()] + str(d) + ln[f.end():]
            with open(out, "w") as fh:
                fh.write("\n".join(lines))
            print(f"damage: {os.path.basename(path)} line {i + 1}: {f.group(0)} -> {d}")
            return
    sys.exit(f"damage: no line of {path} matches {line_rx!r}")


def verdict(check, args, clean):
    """Exit status of a report check; with clean (the report a damaged copy was
    made from), 1 only on a failure the clean report does not have."""
    failed = check(*args)
    if clean is None:
        return 1 if failed else 0
    before = check(clean, *args[1:], out=lambda _: None)
    new = sorted(failed - before)
    print(f"REPORT {len(failed)} failed, {len(failed & before)} of them on the clean {clean} too; "
          f"new: {'; '.join(new) if new else 'none'}")
    return 1 if new else 0


def main(argv):
    clean = None
    if len(argv) > 2 and argv[-2] == "--clean":
        clean, argv = argv[-1], argv[:-2]
    if len(argv) == 2 and argv[0] == "liberty":
        return verdict(check_liberty, argv[1:], clean)
    if len(argv) == 2 and argv[0] == "block":
        return verdict(check_block, argv[1:], clean)
    if len(argv) == 5 and argv[0] == "damage" and clean is None:
        damage(argv[1], argv[2], argv[3], int(argv[4]))
        return 0
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
