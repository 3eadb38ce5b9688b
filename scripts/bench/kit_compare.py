#!/usr/bin/env python3
"""Independent bench of reports/compare_kit.md (issue 14): every figure of the
report re-simulated at the report's stated conditions, or re-read from the
layout, and compared through the spec (check "reports", metric "figure":
relative error within tolerance bench_report).

usage: kit_compare.py sim REPORT OUT.json      run the simulations (JOBS ngspice at a time, at most 2)
       kit_compare.py check REPORT SIM.json    compare every figure of REPORT with SIM.json and the layout
       kit_compare.py double REPORT KIND OUT   a copy of REPORT with the first figure of KIND doubled
       kit_compare.py every REPORT SIM.json    a copy with each figure doubled alone must fail the check

It shares no code with what wrote the report (scripts/report_compare_kit.py,
scripts/sim/, scripts/char/): its own decks (scripts/bench/ngs.py runs them),
stimulus and measurement (ngspice writes the waveforms, this script measures
them). The conditions come from the spec (corner, input slew, first edge,
phases) or, where the report's generator found them (the kit cell's lowest
converting VDDL, the input slew and the kit cell's phase there, the energy
window, the phase of each minimum-VDDL and sweep point), from the report's
text: sim records them and check compares them with the text, so a copy with
one of those changed fails as well.
- DUT: our R+C netlists (build/<cell>/<cell>_rc.spice; SLEEP = VGND, VPB =
  VPWR, VNB = VGND); the kit cell's subckt from the kit hd .spice with its
  internal net a_424_82# renamed VGND (the report's patch: tied to VGND).
- load: 4 x sky130_fd_sc_hd__inv_1 on their own VDDH source; input A a linear
  ramp 0 <-> VDDL, 10-90 % slew = 0.8 x the ramp; first edge at the spec's
  conditions.tran_t1, falling edge one phase later, end one phase after that.
- delay: A at VDDL/2 (the ramp's midpoint) to X's first crossing of VDDH/2;
  full swing: the spec's rows of check "vmin" (X at the end of each phase
  relative to VDDH, both delays measurable); the kit cell is held to the rows
  every shifter shares.
- leakage: DC operating point of each input state (A from its own source),
  P = I(VPWR)*VDDH + I(VDDL)*VDDL; X there must sit at the state's level.
  Each cell's states in a deck of their own (the kit cell has more than one
  operating point where it does not convert; a shared deck made the one
  found depend on the other cells).
- energy per transition: each supply's energy in the window after each edge
  less the operating-point power of the new input state over the window, mean
  of the two edges.
- FO4: the middle (3rd) of five inv_1 stages on VDDL, each loaded by the next
  stage and 3 more inv_1: mean of its two delays (50 % -> 50 %); stage slew:
  mean of its 10-90 % output rise and fall.
- minimum VDDL: two runs per cell, at the reported minimum (at its stated
  phase: full swing, delays compared) and 10 mV below at the longest phase of
  the report's rule (x64: no full swing); the kit cell's sweep points each at
  its stated phase; the kit cell 10 mV below its minimum with 4 x that longest
  phase (it converts: the report says its minimum is one of delay). The bench
  computes the rule's phases itself.
- area: our cells' prBoundary (GDS layer 235/4) in build/<cell>/<cell>.gds
  (KLayout), the kit cell's LEF SIZE; exact to the printed digits, as are the
  minimum VDDLs and the X levels of a cell that does not convert.
- spec/unmet.yaml targets the report quotes: equal to the file's; check
  records the bench's values of those figures (spec.record) for make test's
  list of figures not yet met.
Numerics are the bench's own: a coarse max step, and a fine one for spans
after each input edge (and around the kit cell's X edges at its lowest VDDL),
held by the breakpoints of a PWL source driving a lone resistor (ngspice has no
time-varying max step).
Every number with a unit of time, energy, power, voltage or area in the report
must be a checked figure or a checked condition (the generator's max steps are
the one exception: numerics, not conditions); any other fails the check.
"""
import bisect
import concurrent.futures as cf
import json
import os
import re
import resource
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import ngs  # noqa: E402
spec = ngs.spec
ROOT = ngs.ROOT

CHECK = "reports"
LIB = "sky130_ulvls"
OURS = [f"{LIB}__lsbuf_wcm_1", f"{LIB}__lsbuf_rwcm_1", f"{LIB}__lsbuf_rwcm_iso_1"]
KIT = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
KIT_TIED = "bench_kit_isowell_4_tied"
KIT_NET = "a_424_82#"
CELLS = OURS + [KIT]
COLUMN = {"lsbuf_wcm_1": OURS[0], "lsbuf_rwcm_1": OURS[1], "lsbuf_rwcm_iso_1": OURS[2], "kit isowell_4": KIT}
CORNER = next(iter(spec.corners("compare_kit")))
MAX_JOBS = 2
# the report's minimum-VDDL rule (its Area and minimum VDDL section states it; check() compares the text):
# phase PH_REF at the corner's VDDL, PH_ABOVE above it, x10 per DECADE below; a failing point re-run with
# the phase x4, x16, x64; sweeps from SWEEP_KIT (kit) and the corner's VDDL (ours), STEP_COARSE then STEP
PH_REF, PH_ABOVE, DECADE, RETRY = 40e-6, 20e-6, 0.10, (1, 4, 16, 64)
SWEEP_KIT, STEP_COARSE, STEP = 0.90, 0.05, 0.01
# the bench's numerics: (coarse max step, [(input edges "r"/"f", start after the edge, fine step, span)]).
# At the corner's VDDL the fine span covers 3 x the cell's reported delay after each edge (numerics only: a
# wrong delay in the report moves the step, not the figure; a 5 ns step there gave a 1 ns step's energy within
# 0.1 %, a coarse step alone +2 %); at the kit's lowest VDDL our cells switch within ~40 ns of the edge (a
# longer fine span cost lsbuf_rwcm_iso_1 4 x the CPU: ngspice restarts its step at every breakpoint). The kit
# cell there flips X ~1 ms after the edge, and that event carries ~25 % of its VDDL energy: FLIP holds the
# step at FLIP[0] within FLIP[1] of the reported delay around it (a 220 ns step took 7 % off that energy,
# a 1 ns step moved it 0.6 % from 5 ns).
NUM_LOW = (50e-9, 5e-9)
NUM_HI = (20e-9, [("rf", 0.0, 100e-12, 60e-9)])
FLIP = (5e-9, 0.05)
PREFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
PREFIX_UNITS = {p + u: f for p, f in PREFIX.items() for u in ("J", "W") if p}


def short(cell):
    return next(k for k, v in COLUMN.items() if v == cell)


# ------------------------------------------------------------------ netlists and decks
def kit_hd():
    return os.path.join(ngs.kit(), "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def rc(cell):
    return os.path.join(ROOT, "build", cell, f"{cell}_rc.spice")


def subckt(path, name, text=None):
    """The .subckt ... .ends block of name in a netlist (its pins: the first line from the third word)."""
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text or open(path).read(), re.M | re.S | re.I)
    if not m:
        sys.exit(f"BENCH FAIL no .subckt {name} in {path}")
    return m.group(0)


def cells_file(out):
    """inv_1 and the kit cell, a_424_82# renamed VGND, copied from the kit .spice into out; returns its path."""
    text = open(kit_hd()).read()
    body = subckt(kit_hd(), KIT, text)
    head = body.splitlines()[0].split()
    if KIT_NET in head or not re.search(rf"(?<!\S){re.escape(KIT_NET)}(?!\S)", body):
        sys.exit(f"BENCH FAIL {KIT}: {KIT_NET} is not an internal net of the kit .spice any more")
    body = re.sub(rf"(?<!\S){re.escape(KIT_NET)}(?!\S)", "VGND", body).replace(KIT, KIT_TIED, 1)
    path = os.path.join(out, "cells.spice")
    os.makedirs(out, exist_ok=True)
    with open(path, "w") as fh:
        fh.write(f"* from {kit_hd()}: inv_1, and {KIT} with {KIT_NET} renamed VGND\n")
        fh.write(subckt(kit_hd(), "sky130_fd_sc_hd__inv_1", text) + "\n" + body + "\n")
    return path


class Decks:
    """Deck text of the bench at the report's corner."""

    def __init__(self, out):
        self.out = out
        self.cells = cells_file(out)
        self.vh = spec.corner(CORNER)["vddh"]
        self.inv_pins = ngs.ports(self.cells, "sky130_fd_sc_hd__inv_1")

    def head(self, cells):
        nets = [self.cells] + [rc(c) for c in cells if c in OURS]
        return ngs.header(CORNER, nets)

    def dut(self, tag, cell, a, x, vl, vh, sleep="0"):
        name, path = (KIT_TIED, self.cells) if cell == KIT else (cell, rc(cell))
        node = {"A": a, "X": x, "VDDL": vl, "LOWLVPWR": vl, "VPWR": vh, "VPB": vh, "VGND": "0", "VNB": "0",
                "SLEEP": sleep}
        return f"XD{tag} " + " ".join(node[p] for p in ngs.ports(path, name)) + f" {name}"

    def inv(self, tag, a, y, supply):
        node = {"A": a, "Y": y, "VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply}
        return f"XI{tag} " + " ".join(node[p] for p in self.inv_pins) + " sky130_fd_sc_hd__inv_1"

    def load(self, tag, x):
        return [self.inv(f"{tag}_{k}", x, f"y{tag}_{k}", "vld") for k in range(4)]

    def op(self, vl, states):
        """states: [(tag, cell, A 0|1, SLEEP node)] each on its own supplies; prints ih_/il_/x_<tag>."""
        cells = {c for _, c, _, _ in states}
        L = [self.head(cells), f"VLD vld 0 {self.vh}"]
        ctl = []
        for tag, cell, a, sleep in states:
            L += [f"VH_{tag} vh_{tag} 0 {self.vh}", f"VL_{tag} vl_{tag} 0 {vl}", f"VA_{tag} a_{tag} 0 {vl * a}"]
            if sleep == "vh":
                sleep = f"vh_{tag}"
            L.append(self.dut(tag, cell, f"a_{tag}", f"x_{tag}", f"vl_{tag}", f"vh_{tag}", sleep))
            L += self.load(tag, f"x_{tag}")
            ctl += [f"let ih_{tag} = -i(VH_{tag})", f"let il_{tag} = -i(VL_{tag})", f"let x_{tag} = v(x_{tag})",
                    f"print ih_{tag} il_{tag} x_{tag}"]
        return "\n".join(L + [".control", "set numdgt=10", "op"] + ctl + [".endc", ".end"]) + "\n"

    def tran(self, cell, vl, slew, t1, ph, numerics, wave):
        """Rising input edge at t1, falling at t1 + ph, end at t1 + 2 ph; waveforms of A, X and both supply
        currents into `wave`."""
        coarse, guides = numerics
        ramp = slew / 0.8
        t2, tend = t1 + ph, t1 + 2 * ph
        edge = {"r": t1, "f": t2}
        L = [self.head([cell]), f"VH vh 0 {self.vh}", f"VL vl 0 {vl}", f"VLD vld 0 {self.vh}",
             f"VA a 0 PWL(0 0 {t1:.9g} 0 {t1 + ramp:.9g} {vl} {t2:.9g} {vl} {t2 + ramp:.9g} 0)",
             self.dut("", cell, "a", "x", "vl", "vh")] + self.load("", "x")
        pts = sorted({round(edge[e] + start + k * step, 15) for edges, start, step, span in guides for e in edges
                      for k in range(int(span / step) + 1)})
        if pts:
            L += ["VSTEP step 0 PWL(0 0 " + " ".join(f"{t:.12g} 0" for t in pts if t < tend) + f" {tend:.12g} 0)",
                  "RSTEP step 0 1"]
        L += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {min([coarse] + [g[2] for g in guides]):.6g} {tend:.9g} 0 {coarse:.6g}",
              f"wrdata {wave} v(a) v(x) i(VH) i(VL)", ".endc", ".end"]
        return "\n".join(L) + "\n"

    def fo4(self, vl, ramp, t1, ph, tmax, wave):
        """Five inv_1 stages on VDDL, each loaded by the next one and 3 more inv_1; input ramp up at t1,
        down at t1 + ph; waveforms of the 3rd stage's input (n2) and output (n3)."""
        L = [self.head([]), f"VDD vdd 0 {vl}",
             f"VIN n0 0 PWL(0 0 {t1:.9g} 0 {t1 + ramp:.9g} {vl} {t1 + ph:.9g} {vl} {t1 + ph + ramp:.9g} 0)"]
        for s in range(1, 6):
            L.append(self.inv(f"s{s}", f"n{s - 1}", f"n{s}", "vdd"))
            L += [self.inv(f"s{s}_{k}", f"n{s}", f"d{s}_{k}", "vdd") for k in range(3)]
        L.append(self.inv("end", "n5", "n6", "vdd"))
        L += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {tmax:.6g} {t1 + 2 * ph:.9g} 0 {tmax:.6g}", f"wrdata {wave} v(n2) v(n3)", ".endc", ".end"]
        return "\n".join(L) + "\n"


# ------------------------------------------------------------------ waveforms
def read_wave(path):
    """{vector name (lower case): [values]} of an ngspice wrdata file (one time column, names on line 1)."""
    with open(path) as fh:
        names = [n.lower() for n in fh.readline().split()]
        rows = [[float(v) for v in line.split()] for line in fh if line.strip()]
    return {n: [r[k] for r in rows] for k, n in enumerate(names)}


def value_at(t, y, x):
    k = min(max(bisect.bisect_left(t, x), 1), len(t) - 1)
    return y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])


def cross(t, y, level, sense, lo, hi):
    """First time in [lo, hi] at which y passes level upwards (sense +1) or downwards (-1); None if never."""
    k = max(bisect.bisect_left(t, lo), 1)
    end = min(bisect.bisect_right(t, hi), len(t) - 1)
    while k <= end:
        a, b = (y[k - 1] - level) * sense, (y[k] - level) * sense
        if a < 0 <= b:
            tc = t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a)
            if lo <= tc <= hi:
                return tc
        k += 1
    return None


def area_under(t, y, lo, hi):
    """Trapezoidal integral of y over [lo, hi] (the ends interpolated)."""
    i, j = bisect.bisect_right(t, lo), bisect.bisect_left(t, hi)
    xs = [lo] + t[i:j] + [hi]
    ys = [value_at(t, y, lo)] + y[i:j] + [value_at(t, y, hi)]
    return sum((xs[k + 1] - xs[k]) * (ys[k + 1] + ys[k]) / 2 for k in range(len(xs) - 1))


def swing_rows(cell):
    """The spec's full-swing rows (check vmin) for cell; the kit cell gets the rows every shifter shares."""
    if cell in OURS:
        return spec.limits("vmin", cell, CORNER)
    rows = spec.limits("vmin", OURS[0], CORNER)
    return [r for r in rows if all(r in spec.limits("vmin", c, CORNER) for c in OURS[1:])]


# ------------------------------------------------------------------ runs
class Sim:
    def __init__(self, out, jobs):
        self.out = out
        self.d = Decks(out)
        self.vh = self.d.vh
        self.pool = cf.ThreadPoolExecutor(max_workers=jobs)

    def path(self, name):
        return os.path.join(self.out, name, f"{name}.spice")

    def op(self, name, vl, states):
        r = ngs.run(self.d.op(vl, states), self.path(name))
        out = {}
        for tag, cell, a, sleep in states:
            out[tag] = dict(ph=r[f"ih_{tag}"] * self.vh, pl=r[f"il_{tag}"] * vl, x=r[f"x_{tag}"])
        return out

    def op_cells(self, name, vl, states):
        """The operating points of each cell's states in a deck of that cell alone: the kit cell at
        a VDDL where it does not convert has more than one per state, and which one Newton finds
        depended on the other cells of a shared deck (our netlists changing moved its A = 0 point
        from X low to X high at 0.30 V). Alone, as in the report's generator, it is one answer."""
        out = {}
        for cell in dict.fromkeys(c for _, c, _, _ in states):
            out.update(self.op(f"{name}_{CELLS.index(cell)}", vl, [s for s in states if s[1] == cell]))
        return out

    def tran(self, name, cell, vl, slew, ph, window, numerics):
        """One run; {ok, fails, xhi, xlo (V), tplh, tphl (None: not measured), eh_r, el_r, eh_f, el_f (raw
        supply energies in `window` after each edge), aborted}."""
        t1 = float(spec.get("conditions.tran_t1"))
        t2, tend = t1 + ph, t1 + 2 * ph
        wave = os.path.join(self.out, name, "wave.txt")
        try:
            ngs.run(self.d.tran(cell, vl, slew, t1, ph, numerics, "wave.txt"), self.path(name))
        except RuntimeError:
            log = open(self.path(name)[:-6] + ".log").read()
            if "timestep too small" not in log.lower():
                raise
            return dict(ok=False, aborted=True, fails=["transient aborted: timestep too small"], vddl=vl)
        w = read_wave(wave)
        t, x = w["time"], w["v(x)"]
        ramp = slew / 0.8
        xr = cross(t, x, self.vh / 2, +1, t1, t2)
        xf = cross(t, x, self.vh / 2, -1, t2, tend)
        r = dict(xhi=value_at(t, x, t2), xlo=x[-1], tplh=None if xr is None else xr - (t1 + ramp / 2),
                 tphl=None if xf is None else xf - (t2 + ramp / 2), aborted=False, vddl=vl)
        ph_ = [-self.vh * i for i in w["i(vh)"]]
        pl_ = [-vl * i for i in w["i(vl)"]]
        for edge, t0 in (("r", t1), ("f", t2)):
            r[f"eh_{edge}"] = area_under(t, ph_, t0, t0 + window)
            r[f"el_{edge}"] = area_under(t, pl_, t0, t0 + window)
        m = dict(xhi=r["xhi"] / self.vh, xlo=r["xlo"] / self.vh, tplh=r["tplh"], tphl=r["tphl"])
        r["fails"] = [text for ok, text in (spec.gate(row, m.get(row["metric"])) for row in swing_rows(cell))
                      if not ok]
        r["ok"] = not r["fails"]
        os.remove(wave)          # measured; the deck and log stay
        return r

    def fo4(self, name, vl, guess):
        """FO4 delay and stage slew at VDDL vl; guess (the report's FO4) sizes the run only."""
        ph, ramp = 40 * guess, guess
        ngs.run(self.d.fo4(vl, ramp, ph / 4, ph, guess / 100, "wave.txt"), self.path(name))
        w = read_wave(os.path.join(self.out, name, "wave.txt"))
        t, a, y = w["time"], w["v(n2)"], w["v(n3)"]
        t1, t2, tend = ph / 4, ph / 4 + ph, ph / 4 + 2 * ph
        # input rises at t1: n2 rises (two inversions), n3 falls; at t2 the opposite
        d = []
        for lo, hi, sa in ((t1, t2, +1), (t2, tend, -1)):
            ta, ty = cross(t, a, vl / 2, sa, lo, hi), cross(t, y, vl / 2, -sa, lo, hi)
            s90, s10 = cross(t, y, 0.9 * vl, -sa, lo, hi), cross(t, y, 0.1 * vl, -sa, lo, hi)
            if None in (ta, ty, s90, s10):
                raise RuntimeError(f"{name}: FO4 stage edges not measured in {ph:.3g} s phases")
            d.append((ty - ta, abs(s10 - s90)))
        return dict(fo4=(d[0][0] + d[1][0]) / 2, slew=(d[0][1] + d[1][1]) / 2)


def rule_phases(v):
    """The report's minimum-VDDL rule: phases tried at VDDL v, in order."""
    vref = spec.corner(CORNER)["vddl"]
    ph = max(PH_REF, PH_REF * 10 ** ((vref - v) / DECADE)) if v <= vref + 1e-9 else PH_ABOVE
    return [ph * k for k in RETRY]


def fine_span(delays, slew):
    """The span of the fine step after each edge: 3 x the longest delay, plus the input ramp twice; none
    where no delay is reported (a cell that does not convert)."""
    d = [x for x in delays if x]
    return 3 * max(d) + 2 * slew / 0.8 if d else 0.0


def sweep_numerics(ph, delays, slew):
    """A minimum-VDDL or sweep run, or the kit cell's at its lowest VDDL: ph/2000, and over the fine span
    ph/20000 or 1 % of the shortest reported delay. The kit cell's slow race near its lowest VDDL moves with
    the step (at 0.77 V, tpLH against a ph/80000 run: +5 % with ph/2000 alone, +0.5 % with ph/5000, +1.6 %
    with ph/10000, -0.2 % with ph/20000)."""
    d = [x for x in delays if x]
    return ph / 2000, [("rf", 0.0, min([ph / 20000] + [x / 100 for x in d]), min(fine_span(delays, slew), ph))]


def simulate(report_path, out_json):
    t_wall = time.time()
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    rep = Report(open(report_path).read(), report_path)
    if rep.errors:
        sys.exit("BENCH FAIL the report cannot be read:\n" + "\n".join(rep.errors))
    cond = rep.conditions
    out = os.path.join(os.path.dirname(os.path.abspath(out_json)), "runs")
    try:
        jobs = min(max(int(os.environ.get("JOBS", "2")), 1), MAX_JOBS)
    except ValueError:
        sys.exit("BENCH FAIL JOBS must be an integer")
    for c in OURS:
        if not os.path.isfile(rc(c)):
            sys.exit(f"BENCH FAIL {rc(c)} missing (make cells)")
    s = Sim(out, jobs)
    c = spec.corner(CORNER)
    vlo, vhi = c["vddl"], cond["vhi"]
    slew_lo = float(spec.get("conditions.tran_slew"))
    phase = {cell: spec.phases(cell)[c["process"]] for cell in CELLS}
    sub = s.pool.submit
    futs = {}
    for v, tag in ((vlo, "low"), (vhi, "hi")):
        futs[("op", tag)] = sub(s.op_cells, f"op_{tag}", v, [(f"{k}{a}", cell, a, "0")
                                                        for k, cell in enumerate(CELLS) for a in (0, 1)])
    futs[("op", "sleep")] = sub(s.op, "op_sleep", vlo, [(f"s{a}", OURS[2], a, "vh") for a in (0, 1)])
    for cell in CELLS:
        futs[("tran", "low", cell)] = sub(s.tran, f"low_{short(cell).replace(' ', '_')}", cell, vlo, slew_lo,
                                          phase[cell], phase[cell],
                                          (NUM_LOW[0], [("rf", 0.0, NUM_LOW[1],
                                                         fine_span(rep.reported("low", cell), slew_lo))]))
        if cell == KIT:
            ph, win = cond["kit_phase_hi"], cond["kit_phase_hi"]
            coarse, guides = sweep_numerics(ph, rep.reported("hi", cell), cond["slew_hi"])
            flips = [(e, cond["slew_hi"] / 0.8 / 2 + d * (1 - FLIP[1]), FLIP[0], 2 * FLIP[1] * d)
                     for e, d in zip("rf", rep.reported("hi", cell)) if d]
            num = (coarse, NUM_HI[1] + guides + flips)     # its input edge (17 ns) resolved as ours
        else:
            ph, win, num = phase[cell], cond["window_hi"], NUM_HI
        futs[("tran", "hi", cell)] = sub(s.tran, f"hi_{short(cell).replace(' ', '_')}", cell, vhi,
                                         cond["slew_hi"], ph, win, num)
    for cell, (vpass, ph_pass, vfail) in cond["vmin"].items():
        futs[("vmin", cell, "pass")] = sub(s.tran, f"vmin_{short(cell).replace(' ', '_')}_{vpass:.2f}", cell,
                                           vpass, slew_lo, ph_pass, ph_pass,
                                           sweep_numerics(ph_pass, rep.reported("vmin", cell), slew_lo))
        phf = rule_phases(vfail)[-1]
        futs[("vmin", cell, "fail")] = sub(s.tran, f"vmin_{short(cell).replace(' ', '_')}_{vfail:.2f}", cell,
                                           vfail, slew_lo, phf, phf, sweep_numerics(phf, [], slew_lo))
    # the kit cell's failing point with 4 x the rule's longest phase: the report says its minimum is one of
    # delay (it converts there given the time), not of state
    vf, phl = cond["vmin"][KIT][2], 4 * rule_phases(cond["vmin"][KIT][2])[-1]
    futs[("longer", KIT)] = sub(s.tran, f"longer_kit_{vf:.2f}", KIT, vf, slew_lo, phl, phl,
                                sweep_numerics(phl, [], slew_lo))
    kmin = cond["vmin"][KIT]
    for v, ph in cond["kit_sweep"].items():
        if (round(v, 2), ph) != (round(kmin[0], 2), kmin[1]):      # the minimum's run serves that point
            futs[("sweep", v)] = sub(s.tran, f"sweep_kit_{v:.2f}", KIT, v, slew_lo, ph, ph,
                                     sweep_numerics(ph, rep.reported("sweep", f"{v:.2f}"), slew_lo))
    for v, tag in ((vlo, "low"), (vhi, "hi")):
        futs[("fo4", tag)] = sub(s.fo4, f"fo4_{tag}", v, cond[f"fo4_{tag}"])
    res, errors = {}, []
    for k, f in futs.items():
        try:
            res[k] = f.result()
        except (RuntimeError, KeyError, ValueError, ZeroDivisionError) as e:
            errors.append(f"{'/'.join(map(str, k))}: {e}")
    if errors:
        sys.exit("BENCH FAIL runs failed:\n" + "\n".join(errors))
    sim = dict(corner=CORNER, conditions=dict(cond, vlo=vlo, slew_lo=slew_lo, phase=phase), op={}, tran={},
               fo4={}, vmin={}, sweep={})
    for (kind, *key), r in res.items():
        if kind == "op":
            sim["op"][key[0]] = r
        elif kind == "tran":
            tag, cell = key
            op = res[("op", tag)]
            k = CELLS.index(cell)
            win = cond["kit_phase_hi"] if (tag == "hi" and cell == KIT) else (
                cond["window_hi"] if tag == "hi" else phase[cell])
            if r["ok"]:
                # new input state after the rising edge: A = 1; after the falling one: A = 0
                r["eh"] = (r["eh_r"] - op[f"{k}1"]["ph"] * win + r["eh_f"] - op[f"{k}0"]["ph"] * win) / 2
                r["el"] = (r["el_r"] - op[f"{k}1"]["pl"] * win + r["el_f"] - op[f"{k}0"]["pl"] * win) / 2
            sim["tran"].setdefault(tag, {})[cell] = r
        elif kind == "vmin":
            sim["vmin"].setdefault(key[0], {})[key[1]] = r
        elif kind == "sweep":
            sim["sweep"][f"{key[0]:.2f}"] = r
        elif kind == "longer":
            sim["longer"] = r
        elif kind == "fo4":
            sim["fo4"][key[0]] = r
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    sim["cpu_s"] = (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)
    sim["wall_s"] = time.time() - t_wall
    sim["jobs"] = jobs
    tmp = f"{out_json}.{os.getpid()}.tmp"
    with open(tmp, "w") as fh:
        json.dump(sim, fh, indent=1, sort_keys=True)
    os.replace(tmp, out_json)
    print(f"BENCH sim {len(res)} runs, ngspice CPU {sim['cpu_s']:.0f} s, wall {sim['wall_s']:.0f} s "
          f"({jobs} at a time) -> {out_json}")


# ------------------------------------------------------------------ the report's text
NUM = r"[-+]?[0-9][0-9,]*(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?"
QTY = rf"({NUM}) ([afpnum]?)(s|J|W|V)\b"
ANY_QTY = re.compile(rf"(?<![\w.+-])[-+]?[0-9][0-9,]*(?:\.[0-9]+)? ?(?:[afpnum]?(?:s|J|W|V)\b|um\^2)")


class Fig:
    """One figure of the report: kind (for `double`), key (what the bench holds), value (SI), its place."""

    def __init__(self, kind, key, value, start, end):
        self.kind, self.key, self.value, self.start, self.end = kind, key, value, start, end


class Report:
    """The figures and conditions of reports/compare_kit.md. Every line is read by one pattern; a line no
    pattern knows is an error, and so is a number with a unit that no figure or condition claims."""

    def __init__(self, text, name="report"):
        self.text, self.name = text, name
        self.figs, self.claims, self.errors = [], [], []
        self.conditions = {"vmin": {}, "kit_sweep": {}}
        self.checks = []            # (description, report value, expected value): conditions and consistency
        self.flags = {}             # conversions and markers (bool), targets quoted (list)
        self.parse()

    # -------------------------------------------------------------- helpers
    def fig(self, kind, key, m, g):
        """Register group g of match m (a plain number; offset by the line start) as a figure."""
        s, e = m.start(g) + self.base, m.end(g) + self.base
        v = float(m.group(g).replace(",", ""))
        self.figs.append(Fig(kind, key, v, s, e))
        self.claims.append((s, e))
        return v

    def qty(self, kind, key, m, g):
        """Group g is a quantity '<num> <prefix><unit>' (its own sub-match); registers the number."""
        q = re.fullmatch(QTY, m.group(g))
        if not q:
            self.errors.append(f"line {self.lineno}: '{m.group(g)}' is not a quantity")
            return None
        s = m.start(g) + self.base
        v = float(q.group(1).replace(",", "")) * PREFIX[q.group(2)]
        self.figs.append(Fig(kind, key, v, s + q.start(1), s + q.end(1)))
        self.claims.append((s, s + len(m.group(g))))
        return v

    def read(self, m, g, scale=None):
        """Group g's value, the group claimed: a quantity '<num> <prefix><unit>' (None if it is not one), or
        with scale a plain number times scale. For a condition the generator found (sim runs at it, check
        compares sim's with the text)."""
        self.claims.append((m.start(g) + self.base, m.end(g) + self.base))
        if scale is not None:
            return float(m.group(g)) * scale
        q = re.fullmatch(QTY, m.group(g))
        return float(q.group(1)) * PREFIX[q.group(2)] if q else None

    def cond(self, what, m, g, expected, scale=None):
        """Group g is a condition the bench fixes itself: it must equal `expected`."""
        v = self.read(m, g, scale)
        self.checks.append((what, v, expected))
        return v

    def exempt(self, m, g):
        """The generator's numerics (max step): the bench uses its own."""
        self.claims.append((m.start(g) + self.base, m.end(g) + self.base))

    def reported(self, tag, what):
        """The delays the report gives for a run (sizes the bench's fine time step only)."""
        return [f.value for f in self.figs if f.key[:2] == (tag, what) and f.key[2] in ("tplh", "tphl")]

    def rule_phase(self, what, m, g, v):
        """Group g is the phase of a minimum-VDDL or sweep point at VDDL v: one of the rule's phases there,
        printed to 3 digits; returns the rule's (the bench runs at it)."""
        printed = self.read(m, g) or 0.0
        got = [p for p in rule_phases(v) if abs(printed / p - 1) <= 0.005]
        if not got:
            self.errors.append(f"line {self.lineno}: {what} {m.group(g)} is none of the rule's phases at {v:.2f} V "
                               f"({', '.join(f'{p:.3g} s' for p in rule_phases(v))})")
            return None
        return got[0]

    # -------------------------------------------------------------- the text
    def parse(self):
        c = spec.corner(CORNER)
        lines = self.text.split("\n")
        offs, o = [], 0
        for ln in lines:
            offs.append(o)
            o += len(ln) + 1
        section, header = None, None
        for i, ln in enumerate(lines):
            self.base, self.lineno = offs[i], i + 1
            if not ln.strip() or ln.startswith("|---"):
                continue
            if ln.startswith("# ") or ln.startswith("Our cells:") or ln.startswith("Generated by"):
                continue
            if ln.startswith("Inputs (sha256"):      # judged by scripts/checks/report_inputs.py
                continue
            if ln.startswith("## "):
                section, header = self.section(ln, c), None
                continue
            if ln.startswith("| "):
                cells = [x.strip() for x in ln.strip().strip("|").split("|")]
                if header is None:
                    header = cells
                    if section in ("low", "hi", "area") and [COLUMN.get(h) for h in header[1:]] != CELLS:
                        self.errors.append(f"line {i + 1}: columns {header[1:]} are not {list(COLUMN)}")
                    m = re.fullmatch(r"\| figure \| target \| here \(VDDL (\S+) V\) \| here / target \|", ln)
                    if section == "targets":
                        if m:
                            self.cond("VDDL of the targets", m, 1, c["vddl"], 1.0)
                        else:
                            self.errors.append(f"line {i + 1}: targets header '{ln}'")
                    continue
                self.row(section, header, ln, cells)
                continue
            header = None
            if not self.prose(section, ln, c):
                self.errors.append(f"line {i + 1}: not a line this bench reads: {ln[:80]}")
        self.coverage()

    def section(self, ln, c):
        m = re.fullmatch(r"## VDDL = (\S+) V: input slew (\S+ \w+) \(10-90 %, as the tran check\), phases (\S+ \w+)"
                         r" \((lsbuf_wcm_1) (\S+ \w+): settles on leakage currents\), max step (\S+ \w+), energy window"
                         r" = whole phase", ln)
        if m:
            self.cond("VDDL of the first table", m, 1, c["vddl"], 1.0)
            self.cond("input slew", m, 2, float(spec.get("conditions.tran_slew")))
            self.cond("phase", m, 3, spec.phases()[c["process"]])
            self.cond("lsbuf_wcm_1 phase", m, 5, spec.phases(OURS[0])[c["process"]])
            self.exempt(m, 6)
            return "low"
        m = re.fullmatch(r"## VDDL = (\S+) V \(lowest VDDL at which the kit cell converts within the sweep's phases, up "
                         r"to (\S+ \w+) there\): input slew (\S+ \w+) "
                         r"\(10-90 %, = inv_1 FO4 stage slew there\); phases / max step / energy window: ours (\S+ \w+)"
                         r" \((lsbuf_wcm_1) (\S+ \w+): settles on leakage currents\) / (\S+ \w+) for (\S+ \w+) after "
                         r"each input edge, (\S+ \w+) elsewhere / (\S+ \w+) after each edge, kit (\S+ \w+) \(4 x its "
                         r"delay at its minimum-VDDL point, 2 digits\) / the same after each input edge and (\S+ \w+) within "
                         r"(\S+)% of that delay around each X edge, (\S+ \w+) elsewhere / whole phase", ln)
        if m:
            self.conditions["vhi"] = self.read(m, 1, 1.0)
            self.cond("the sweep's longest phase there", m, 2, rule_phases(self.conditions["vhi"])[-1])
            self.conditions["slew_hi"] = self.read(m, 3)
            self.cond("phase", m, 4, spec.phases()[c["process"]])
            self.cond("lsbuf_wcm_1 phase", m, 6, spec.phases(OURS[0])[c["process"]])
            for g in (7, 8, 9, 12, 13, 14):
                self.exempt(m, g)
            self.conditions["window_hi"] = self.read(m, 10)
            self.conditions["kit_phase_hi"] = self.read(m, 11)
            return "hi"
        m = re.fullmatch(r"## Area and minimum VDDL \((\w+) (\S+) C, same bench, input slew (\S+ \w+), (\S+) mV steps\)",
                         ln)
        if m:
            self.checks.append(("model", m.group(1), c["process"]))
            self.checks.append(("temperature", float(m.group(2)), c["temp"]))
            self.cond("input slew", m, 3, float(spec.get("conditions.tran_slew")))
            self.cond("sweep step", m, 4, STEP, 1e-3)
            return "area"
        m = re.fullmatch(r"## lsbuf_rwcm_iso_1 against lsbuf_rwcm_1 \(VDDL (\S+) V\)", ln)
        if m:
            self.cond("VDDL of the iso section", m, 1, c["vddl"], 1.0)
            return "iso"
        if ln == "## Targets (spec/unmet.yaml: the paper's figures the library has not met)":
            return "targets"
        self.errors.append(f"line {self.lineno}: unknown section: {ln}")
        return None

    ROWS = {"tpLH": "tplh", "tpHL": "tphl", "mean delay": "mean", "mean delay / FO4": "per_fo4",
            "E/transition from VDDH": "eh", "E/transition from VDDL": "el", "E/transition total": "e",
            "leakage A=0 (VDDH + VDDL)": "leak0", "leakage A=1 (VDDH + VDDL)": "leak1"}

    def row(self, section, header, ln, cells):
        # each table cell's text and the column it starts at (its leading blanks skipped)
        parts = [(m.group(1).strip(), m.start(1) + len(m.group(1)) - len(m.group(1).lstrip()))
                 for m in re.finditer(r"\|([^|]+)(?=\|)", ln)]
        if section in ("low", "hi", "area"):
            read = self.area_cell if section == "area" else self.table_cell
            for (text, col), h in zip(parts[1:], header[1:]):
                read(section, parts[0][0], COLUMN[h], text, col)
        elif section == "targets":
            self.target_row(cells, ln)
        else:
            self.errors.append(f"line {self.lineno}: a table outside a known section")

    def table_cell(self, tag, name, cell, text, col):
        save = self.base
        self.base = save + col
        key = self.ROWS.get(name)
        if name == "converts (full swing)":
            m = re.fullmatch(r"\*\*no\*\* \(X (\S+) / (\S+) V\)", text)
            if text == "yes":
                self.flags[(tag, cell, "ok")] = True
            elif m:
                self.flags[(tag, cell, "ok")] = False
                for g, k in ((1, "xhi"), (2, "xlo")):
                    self.figs.append(Fig("stuck", (tag, cell, k), float(m.group(g)), m.start(g) + self.base,
                                         m.end(g) + self.base))
                    self.claims.append((m.start(g) + self.base, m.end(g) + self.base + 2))
            else:
                self.errors.append(f"line {self.lineno}: converts '{text}'")
        elif key is None:
            self.errors.append(f"line {self.lineno}: unknown row '{name}'")
        elif text == "-":
            self.figs.append(Fig("none", (tag, cell, key), None, self.base, self.base + 1))
        elif key.startswith("leak"):
            m = re.fullmatch(rf"({NUM} [afpnum]?W) \(({NUM} [afpnum]?W) \+ ({NUM} [afpnum]?W)\)( \*)?( ‡)?", text)
            if not m:
                self.errors.append(f"line {self.lineno}: leakage '{text}'")
            else:
                for g, part in ((1, "p"), (2, "ph"), (3, "pl")):
                    self.qty("leakage", (tag, cell, key, part), m, g)
                self.flags[(tag, cell, key, "*")] = bool(m.group(4))
                self.flags[(tag, cell, key, "‡")] = bool(m.group(5))
        elif key == "per_fo4":
            m = re.fullmatch(rf"({NUM})", text)
            if not m:
                self.errors.append(f"line {self.lineno}: ratio '{text}'")
            else:
                self.fig("ratio", (tag, cell, key), m, 1)
        else:
            m = re.fullmatch(rf"({NUM} [afpnum]?[sJ])( †)?", text)
            if not m:
                self.errors.append(f"line {self.lineno}: '{text}' in row {name}")
            else:
                self.qty("delay" if key in ("tplh", "tphl", "mean") else "energy", (tag, cell, key), m, 1)
                if m.group(2):
                    self.flags[(tag, cell, key, "†")] = True
        self.base = save

    def area_cell(self, _section, name, cell, text, col):
        save = self.base
        self.base = save + col
        if name == "area":
            m = re.fullmatch(rf"({NUM}) x ({NUM}) = ({NUM}) um\^2", text)
            if not m:
                self.errors.append(f"line {self.lineno}: area '{text}'")
            else:
                for g, k in ((1, "w"), (2, "h"), (3, "a")):
                    self.fig("area", ("area", cell, k), m, g)
                self.claims.append((m.start(3) + self.base, m.end(0) + self.base))
        elif name == "min VDDL, full swing":
            m = re.fullmatch(rf"({NUM}) V \(phase ({NUM} [afpnum]?s): tpLH ({NUM} [afpnum]?s), tpHL ({NUM} [afpnum]?s)\);"
                             rf" ({NUM}) V fails \(phases up to ({NUM} [afpnum]?s)\)", text)
            if not m:
                self.errors.append(f"line {self.lineno}: min VDDL '{text}'")
            else:
                v = self.fig("vmin", ("vmin", cell, "v"), m, 1)
                self.claims.append((m.start(1) + self.base, m.end(1) + self.base + 2))
                ph = self.rule_phase("minimum's phase", m, 2, v)
                self.qty("delay", ("vmin", cell, "tplh"), m, 3)
                self.qty("delay", ("vmin", cell, "tphl"), m, 4)
                vf = self.fig("vmin", ("vmin", cell, "vfail"), m, 5)
                self.claims.append((m.start(5) + self.base, m.end(5) + self.base + 2))
                phf = self.rule_phase("failing point's longest phase", m, 6, vf)
                self.conditions["vmin"][cell] = (v, ph, vf)
                self.checks.append((f"{short(cell)}: the failing VDDL is one step below the minimum",
                                    round(v - vf, 3), STEP))
                self.checks.append((f"{short(cell)}: the failing point's phases end at the rule's x64",
                                    phf, rule_phases(vf)[-1]))
        else:
            self.errors.append(f"line {self.lineno}: unknown row '{name}'")
        self.base = save

    def target_row(self, cells, ln):
        if cells[0] == "figure":
            return
        m = re.fullmatch(rf"\| (\S+) \| (<= {NUM} \w+) \| ({NUM} [afpnum]?[JW]) \| ({NUM}) \|", ln.strip())
        if not m:
            self.errors.append(f"line {self.lineno}: target row '{ln}'")
            return
        fig = m.group(1)
        self.claims.append((m.start(2) + self.base, m.end(2) + self.base))
        t = re.fullmatch(rf"<= ({NUM}) ([afpnum]?)(\w)", m.group(2))
        self.figs.append(Fig("target", ("target", fig, "target"), float(t.group(1)) * PREFIX[t.group(2)],
                             m.start(2) + self.base + 3, m.start(2) + self.base + 3 + len(t.group(1))))
        self.qty("target", ("target", fig, "value"), m, 3)
        self.fig("ratio", ("target", fig, "ratio"), m, 4)
        self.flags.setdefault("targets", []).append((fig, m.group(2)))

    def prose(self, section, ln, c):
        """Lines outside tables: conditions and figures; True when the line is known."""
        m = re.fullmatch(r"Bench: ngspice, (\w+) models, (\S+) C, VDDH (\S+ V); X loaded by 4 x sky130_fd_sc_hd__inv_1 "
                         r"inputs \(own VDDH source, not counted\); input A a linear ramp 0 <-> VDDL, first edge (\S+ \w+)"
                         r" after the DC operating point of A = 0; `[^`]*`\.", ln)
        if m:
            self.checks.append(("model", m.group(1), c["process"]))
            self.checks.append(("temperature", float(m.group(2)), c["temp"]))
            self.cond("VDDH", m, 3, c["vddh"])
            self.cond("first edge", m, 4, float(spec.get("conditions.tran_t1")))
            return True
        m = re.fullmatch(r"tpLH/tpHL: 50 % A -> 50 % X\. FO4: mean of rise/fall delay of the middle stage of an inv_1 "
                         r"chain, every stage loaded by 4 inv_1, supplied at that VDDL: (\S+ \w+) at (\S+) V, (\S+ \w+) "
                         r"at (\S+) V \(stage slew (\S+ \w+) / (\S+ \w+)\)\.", ln)
        if m:
            self.conditions["fo4_low"] = self.qty("fo4", ("fo4", "low", "fo4"), m, 1)
            self.cond("VDDL of the first FO4", m, 2, c["vddl"], 1.0)
            self.conditions["fo4_hi"] = self.qty("fo4", ("fo4", "hi", "fo4"), m, 3)
            self.checks.append(("VDDL of the second FO4 = the kit's lowest", float(m.group(4)),
                                self.conditions.get("vhi", float(m.group(4)))))
            self.claims.append((m.start(4) + self.base, m.end(4) + self.base + 2))
            self.qty("slew", ("fo4", "low", "slew"), m, 5)
            self.qty("slew", ("fo4", "hi", "slew"), m, 6)
            return True
        if ln.startswith("Leakage: static power at the DC operating point of each input state"):
            return not ANY_QTY.search(ln)
        if ln.startswith("\\* does not convert at this VDDL") or ln.startswith("Full swing = X within 1 %"):
            if ln.startswith("Full swing"):
                return self.rule_text(ln, c)
            return True
        m = re.fullmatch(r"Kit cell along its sweep \(VDDL: tpLH / tpHL, phase\): (.*)\.", ln)
        if m:
            base = self.base + m.start(1)
            for p in re.finditer(rf"(\S+) V: ({NUM} [afpnum]?s) / ({NUM} [afpnum]?s), ({NUM} [afpnum]?s)",
                                 m.group(1)):
                save = self.base
                self.base = base
                v = self.read(p, 1, 1.0)
                self.claims.append((p.start(1) + base, p.end(1) + base + 2))
                self.qty("delay", ("sweep", f"{v:.2f}", "tplh"), p, 2)
                self.qty("delay", ("sweep", f"{v:.2f}", "tphl"), p, 3)
                self.conditions["kit_sweep"][v] = self.rule_phase("the sweep point's phase", p, 4, v)
                self.base = save
            return True
        if section == "iso":
            return self.iso_line(ln)
        m = re.fullmatch(r"Where we stand: at VDDL (\S+) V every shifter of the library converts; the kit cell does "
                         r"not convert there; within the sweep's phases \(up to (\S+ \w+) above (\S+) V\) it converts "
                         r"from VDDL (\S+) V up, with a mean delay of (\S+ \w+) there\. Its delay grows steeply toward "
                         r"that VDDL \(sweep above\), so its minimum is one of delay, not of state\.", ln)
        if m:
            self.cond("VDDL", m, 1, c["vddl"], 1.0)
            self.cond("the sweep's longest phase above the corner's VDDL", m, 2, PH_ABOVE * RETRY[-1])
            self.cond("VDDL", m, 3, c["vddl"], 1.0)
            self.flags["stand"] = True
            self.fig("vmin", ("vmin", KIT, "v"), m, 4)
            self.qty("delay", ("hi", KIT, "mean"), m, 5)
            return True
        return False

    def rule_text(self, ln, c):
        m = re.fullmatch(r"Full swing = X within 1 % of VGND/VDDH at the end of each phase and both delays measurable\. "
                         r"Sweeps: kit from (\S+) V down, ours from (\S+) V down, in (\S+) mV steps to the first failure, "
                         r"then (\S+) mV steps in that interval; phase (\S+ \w+) at (\S+) V \((\S+ \w+) above\), x10 per "
                         r"(\S+) mV below (\S+) V, a failing point is re-run with phases x4, x16, x64 before it counts "
                         r"\(a transient that aborts with timestep too small counts as a failure\); max step phase/20000 "
                         r"\(at least (\S+ \w+)\)\.", ln)
        if not m:
            return False
        self.cond("kit sweep start", m, 1, SWEEP_KIT, 1.0)
        self.cond("our sweep start", m, 2, c["vddl"], 1.0)
        self.cond("coarse step", m, 3, STEP_COARSE, 1e-3)
        self.cond("fine step", m, 4, STEP, 1e-3)
        self.cond("phase at the corner's VDDL", m, 5, PH_REF)
        self.cond("corner VDDL", m, 6, c["vddl"], 1.0)
        self.cond("phase above it", m, 7, PH_ABOVE)
        self.cond("phase decade", m, 8, DECADE, 1e-3)
        self.cond("corner VDDL", m, 9, c["vddl"], 1.0)
        self.exempt(m, 10)
        return True

    def iso_line(self, ln):
        m = re.fullmatch(rf"- area: ({NUM}) vs ({NUM}) um\^2, overhead ({NUM}) um\^2 \(({NUM}) %\)\.", ln)
        if m:
            self.fig("area", ("area", OURS[2], "a"), m, 1)
            self.fig("area", ("area", OURS[1], "a"), m, 2)
            self.fig("area", ("area", "overhead", "a"), m, 3)
            self.fig("area", ("area", "overhead", "pct"), m, 4)
            for g in (1, 2, 3):
                self.claims.append((m.start(g) + self.base, m.end(g) + self.base + 5))
            return True
        W = rf"({NUM} [afpnum]?W) \(({NUM} [afpnum]?W) \+ ({NUM} [afpnum]?W)\)"
        m = re.fullmatch(rf"- leakage, SLEEP = VPWR \(DC operating point\): A = 0 {W}, A = VDDL {W}; "
                         rf"X = ({NUM} [afpnum]?V) / ({NUM} [afpnum]?V)\.", ln)
        if m:
            for a, g0 in ((0, 1), (1, 4)):
                for k, part in enumerate(("p", "ph", "pl")):
                    self.qty("leakage", ("sleep", OURS[2], f"leak{a}", part), m, g0 + k)
            self.qty("x", ("sleep", OURS[2], "x0"), m, 7)
            self.qty("x", ("sleep", OURS[2], "x1"), m, 8)
            return True
        m = re.fullmatch(rf"- leakage, SLEEP = 0: A = 0 {W}, A = 1 {W}; lsbuf_rwcm_1: A = 0 {W}, A = 1 {W}\.", ln)
        if m:
            for cell, a, g0 in ((OURS[2], 0, 1), (OURS[2], 1, 4), (OURS[1], 0, 7), (OURS[1], 1, 10)):
                for k, part in enumerate(("p", "ph", "pl")):
                    self.qty("leakage", ("low", cell, f"leak{a}", part), m, g0 + k)
            return True
        return False

    def coverage(self):
        claims = sorted(self.claims)
        for m in ANY_QTY.finditer(self.text):
            s, e = m.span()
            if not any(a <= s < b for a, b in claims):
                line = self.text.count("\n", 0, s) + 1
                self.errors.append(f"line {line}: '{m.group(0)}' is no figure or condition this bench checks")


# ------------------------------------------------------------------ the layout
def layout_areas():
    """{cell: (w, h)} um: our cells' prBoundary (235/4) in their GDS, the kit cell's LEF SIZE."""
    import klayout.db as kdb
    out = {}
    for cell in OURS:
        gds = os.path.join(ROOT, "build", cell, f"{cell}.gds")
        if not os.path.isfile(gds):
            sys.exit(f"BENCH FAIL {gds} missing (make cells)")
        ly = kdb.Layout()
        ly.read(gds)
        top = ly.cell(cell)
        li = ly.find_layer(235, 4)
        if top is None or li is None:
            sys.exit(f"BENCH FAIL {gds}: no cell {cell} or no prBoundary (235/4)")
        box = top.dbbox_per_layer(li)
        out[cell] = (box.width(), box.height())
    lef = os.path.join(ngs.kit(), "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    m = re.search(rf"^MACRO {KIT}\n(.*?)^END {KIT}", open(lef).read(), re.M | re.S)
    size = m and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(1), re.M)
    if not size:
        sys.exit(f"BENCH FAIL no SIZE of {KIT} in {lef}")
    out[KIT] = (float(size.group(1)), float(size.group(2)))
    return out


# ------------------------------------------------------------------ check
def bench_value(sim, area, key):
    """The bench's value of a figure key (None: the bench measured none)."""
    kind = key[0]
    if kind in ("low", "hi", "sleep"):
        tag, cell, what = key[:3]
        if what.startswith("leak"):
            a = what[-1]
            op = sim["op"]["sleep"][f"s{a}"] if tag == "sleep" else sim["op"][tag][f"{CELLS.index(cell)}{a}"]
            return {"p": op["ph"] + op["pl"], "ph": op["ph"], "pl": op["pl"]}[key[3]]
        if what in ("x0", "x1"):
            return sim["op"]["sleep"][f"s{what[-1]}"]["x"]
        r = sim["tran"][tag][cell]
        if what in ("xhi", "xlo"):
            return r.get(what)
        if not r["ok"] and what not in ("tplh", "tphl"):
            return None
        mean = None if None in (r.get("tplh"), r.get("tphl")) else (r["tplh"] + r["tphl"]) / 2
        return {"tplh": r.get("tplh"), "tphl": r.get("tphl"), "mean": mean,
                "per_fo4": None if mean is None else mean / sim["fo4"][tag]["fo4"],
                "eh": r.get("eh"), "el": r.get("el"),
                "e": None if r.get("eh") is None else r["eh"] + r["el"]}[what]
    if kind == "fo4":
        return sim["fo4"][key[1]][key[2]]
    if kind == "area":
        if key[1] == "overhead":
            a1, ai = area[OURS[1]][0] * area[OURS[1]][1], area[OURS[2]][0] * area[OURS[2]][1]
            return ai - a1 if key[2] == "a" else (ai / a1 - 1) * 100
        w, h = area[key[1]]
        return {"w": w, "h": h, "a": w * h}[key[2]]
    if kind == "vmin":
        cell, what = key[1], key[2]
        r = sim["vmin"][cell]
        if what == "v":
            return r["pass"]["vddl"] if r["pass"]["ok"] else None
        if what == "vfail":
            return r["fail"]["vddl"] if not r["fail"]["ok"] else None
        return r["pass"].get(what) if r["pass"]["ok"] else None
    if kind == "sweep":
        r = sim["sweep"].get(key[1])
        if r is None:          # the kit cell's minimum: its vmin run
            r = sim["vmin"][KIT]["pass"]
        return r.get(key[2]) if r["ok"] else None
    if kind == "target":
        u = next((u for u in spec.unmet() if u["figure"] == key[1]), None)
        if u is None:
            return None
        t = re.fullmatch(rf"<= ({NUM}) ([afpnum]?)(\w)", u["target"].strip())
        target = float(t.group(1)) * PREFIX[t.group(2)] if t else None
        kind2, _, rest = key[1].partition("/")
        cell = rest.split("/")[0]
        if kind2 == "energy_per_transition":
            r = sim["tran"]["low"][cell]
            value = r["eh"] + r["el"] if r["ok"] else None
        else:
            op = sim["op"]["low"][f"{CELLS.index(cell)}1"]
            value = op["ph"] + op["pl"]
        if key[2] == "target":
            return target
        if key[2] == "value":
            return value
        return None if None in (value, target) else value / target
    raise KeyError(key)


def decimals(text_span):
    """Digits after the point of a printed number (for the exact figures: area)."""
    return len(text_span.split(".")[1]) if "." in text_span else 0


def compare(rep, sim, area):
    """[(ok, line)] for every figure, condition and flag of the report."""
    rows = [r for r in spec.limits(CHECK) if r["metric"] == "figure"]
    if not rows:
        sys.exit("BENCH FAIL the spec has no row of check reports, metric figure")
    out = []
    for f in rep.figs:
        what = "/".join(short(k) if k in CELLS else str(k) for k in f.key)
        try:
            b = bench_value(sim, area, f.key)
        except (KeyError, IndexError, TypeError) as e:
            out.append((False, f"{what}: the bench holds no such figure ({e})"))
            continue
        printed = rep.text[f.start:f.end]
        if f.kind == "none":
            out.append((b is None, f"{what}: report '-', bench {'none' if b is None else f'{b:.4g}'}"))
            continue
        if b is None:
            out.append((False, f"{what}: report {printed}, the bench measured none"))
            continue
        if f.kind in ("area", "stuck") or f.key[0] == "vmin" and f.key[2] in ("v", "vfail"):
            # exact: geometry read back, X and VDDL printed to their digits (a relative error means nothing at 0)
            d = decimals(printed)
            ok = f"{abs(b):.{d}f}" == printed.lstrip("+-").replace(",", "") and (b < 0) == printed.startswith("-")
            out.append((ok, f"{what}: report {printed}, bench {b:.{d}f} (exact to the printed digits)"))
            continue
        err = (f.value - b) / b if b else (0.0 if f.value == 0 else float("inf"))
        verdicts = [spec.gate(r, err) for r in rows]
        ok = all(v for v, _ in verdicts)
        out.append((ok, f"{what}: report {f.value:.4g}, bench {b:.4g}, " + "; ".join(t for _, t in verdicts)))
    # conditions fixed by the bench, and consistency
    for what, v, expected in rep.checks:
        ok = v == expected if isinstance(expected, str) else (
            v is not None and abs(v - expected) <= 1e-6 * max(abs(expected), 1e-12))
        out.append((ok, f"condition {what}: report {v}, bench {expected}"))
    # conditions found by the generator: the ones sim ran at
    sc = sim["conditions"]
    for k in ("vhi", "slew_hi", "window_hi", "kit_phase_hi", "fo4_low", "fo4_hi"):
        out.append((k in rep.conditions and same(rep.conditions[k], sc[k]),
                    f"condition {k}: report {rep.conditions.get(k)}, sim ran at {sc[k]}"))
    vm = {c: tuple(v) for c, v in sc["vmin"].items()}
    out.append((rep.conditions["vmin"] == {c: tuple(v) for c, v in vm.items()} and set(vm) == set(CELLS),
                f"condition minimum-VDDL points and phases: report {fmt_pts(rep.conditions['vmin'])}, "
                f"sim ran {fmt_pts(vm)}"))
    ks = {float(v): p for v, p in sc["kit_sweep"].items()}
    out.append((rep.conditions["kit_sweep"] == ks,
                f"condition kit sweep points and phases: report {rep.conditions['kit_sweep']}, sim ran {ks}"))
    # the input slew at the kit's lowest VDDL is the FO4 stage slew there (2 digits)
    err = rep.conditions.get("slew_hi", 0) / sim["fo4"]["hi"]["slew"] - 1
    out += [(ok, f"input slew at the kit's lowest VDDL against the bench's FO4 stage slew: {t}")
            for ok, t in (spec.gate(r, err) for r in rows)]
    # the kit's phase there is 4 x its delay at its minimum-VDDL point (2 digits), and the kit's lowest VDDL
    # is where the kit sweep ends
    kp = sim["vmin"][KIT]["pass"]
    if kp["ok"]:
        err = rep.conditions["kit_phase_hi"] / kit_phase(kp["tplh"], kp["tphl"]) - 1
        out += [(ok, f"kit phase at its lowest VDDL against 4 x the bench's delay there: {t}")
                for ok, t in (spec.gate(r, err) for r in rows)]
    else:
        out.append((False, "kit phase at its lowest VDDL: the bench's minimum-VDDL run of the kit fails"))
    out.append((same(rep.conditions["vhi"], rep.conditions["vmin"][KIT][0]) and
                same(min(rep.conditions["kit_sweep"]), rep.conditions["vhi"]),
                "the second table's VDDL is the kit cell's minimum VDDL and the end of its sweep"))
    # flags: conversions, markers
    for (tag, cell, *rest), v in ((k, v) for k, v in rep.flags.items() if isinstance(k, tuple)):
        r = sim["tran"][tag][cell]
        if rest == ["ok"]:
            out.append((v == r["ok"], f"{tag}/{short(cell)} converts: report {v}, bench {r['ok']}"
                        + ("" if r["ok"] else f" ({'; '.join(r['fails'])})")))
        elif rest[1] == "*":
            out.append((v == (rest[0] == "leak1" and not r["ok"]),
                        f"{tag}/{short(cell)} {rest[0]} marker * (no conversion): report {v}, bench {not r['ok']}"))
        elif rest[1] == "‡":
            op = sim["op"][tag]
            k = CELLS.index(cell)
            bad = not level_ok(op[f"{k}0"]["x"], op[f"{k}1"]["x"], sim)
            out.append((v == bad, f"{tag}/{short(cell)} {rest[0]} marker ‡ (X off its level at the operating point)"
                        f": report {v}, bench {bad}"))
        else:
            out.append((False, f"{tag}/{short(cell)} {rest[0]}: marker {rest[1]} (the bench finds none)"))
    for cell in CELLS:
        for tag in ("low", "hi"):
            if (tag, cell, "ok") not in rep.flags:
                out.append((False, f"{tag}/{short(cell)}: no conversion row"))
    # our cells' operating points must be the states they stand for (the leakage of a named state)
    for tag in ("low", "hi"):
        for k, cell in enumerate(CELLS):
            op = sim["op"][tag]
            ok = level_ok(op[f"{k}0"]["x"], op[f"{k}1"]["x"], sim)
            out.append((ok or rep.flags.get((tag, cell, "leak0", "‡")),
                        f"{tag}/{short(cell)}: X at the operating points {op[f'{k}0']['x']:.3g} / "
                        f"{op[f'{k}1']['x']:.3g} V"))
    # the sleep states: X clamped low
    for a in (0, 1):
        x = sim["op"]["sleep"][f"s{a}"]["x"] / spec.corner(CORNER)["vddh"]
        got = [spec.gate(r, x) for r in swing_rows(OURS[2]) if r["metric"] == "xlo"]
        out.append((bool(got) and all(ok for ok, _ in got), f"sleep A={a}: X low ({'; '.join(t for _, t in got)})"))
    # every target of spec/unmet.yaml the report measures is quoted, with the file's target text
    want = {u["figure"]: u["target"] for u in spec.unmet()
            if (u["figure"].startswith("energy_per_transition/") and u["figure"].count("/") == 1
                or u["figure"].startswith("static_power_a1/") and u["figure"].endswith("/" + CORNER))
            and u["figure"].split("/")[1] in OURS}
    got = dict(rep.flags.get("targets", []))
    out.append((got == want, f"targets quoted {got} against spec/unmet.yaml {want}"))
    if "stand" in rep.flags:
        conv = [sim["tran"]["low"][c]["ok"] for c in OURS]
        out.append((all(conv) and not sim["tran"]["low"][KIT]["ok"],
                    "where we stand: every shifter converts at the corner's VDDL, the kit cell does not"))
        lg = sim["longer"]
        out.append((lg["ok"], f"where we stand: the kit cell's minimum is one of delay: at its failing VDDL with 4 x "
                              f"the rule's longest phase it converts ({'; '.join(lg['fails']) or 'full swing'})"))
    return out


def level_ok(x0, x1, sim):
    vh = spec.corner(CORNER)["vddh"]
    m = {"xlo": x0 / vh, "xhi": x1 / vh}
    rows = [r for r in swing_rows(OURS[0]) if r["metric"] in m]
    return bool(rows) and all(spec.gate(r, m[r["metric"]])[0] for r in rows)


def same(a, b):
    return a is not None and b is not None and abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-15)


def fmt_pts(d):
    return ", ".join(f"{short(c)} {v[0]:.2f} V / {v[1]:.3g} s / {v[2]:.2f} V" for c, v in sorted(d.items()))


def run_check(report_text, sim, area, name, quiet=False):
    rep = Report(report_text, name)
    lines = [(False, e) for e in rep.errors]
    if not rep.errors:
        lines += compare(rep, sim, area)
    bad = [t for ok, t in lines if not ok]
    if not quiet:
        for ok, t in lines:
            print(f"{'ok  ' if ok else 'FAIL'} {t}")
    return rep, lines, bad


def kit_phase(tplh, tphl):
    """The report's rule for the kit's phase at its lowest VDDL: 4 x the slower
    of its two delays there (scripts/checks/extremes.py)."""
    return 4 * max(tplh, tphl)


def worst(rep, lines):
    """Largest |relative error| per kind of figure (from the check lines)."""
    out = {}
    for f, (ok, t) in zip(rep.figs, lines):
        m = re.search(r"figure=(\S+)", t)
        if m and m.group(1) != "missing":
            out[f.kind] = max(out.get(f.kind, 0.0), abs(float(m.group(1))))
    return out


def check(report_path, sim_path, record=False):
    sim = json.load(open(sim_path))
    if sim.get("corner") != CORNER:
        sys.exit(f"BENCH FAIL {sim_path} is of corner {sim.get('corner')}, the report's is {CORNER}")
    area = layout_areas()
    rep, lines, bad = run_check(open(report_path).read(), sim, area, report_path)
    w = worst(rep, lines[len(rep.errors):]) if not rep.errors else {}
    # the bench's own values of the spec/unmet.yaml figures it measures, for make test's list
    for fig, _ in rep.flags.get("targets", []):
        u = next((u for u in spec.unmet() if u["figure"] == fig), None)
        v = bench_value(sim, area, ("target", fig, "value")) if u else None
        if v is not None and u.get("unit") in PREFIX_UNITS:
            spec.record(fig, float(f"{v / PREFIX_UNITS[u['unit']]:.4g}"), u["unit"], "scripts/bench/kit_compare.py")
    print("BENCH worst relative error per kind: " + ", ".join(f"{k} {v:.2%}" for k, v in sorted(w.items())))
    print(f"BENCH {len(rep.figs)} figures, {len(lines)} comparisons, {len(bad)} failed; the sim's ngspice CPU "
          f"{sim.get('cpu_s', 0):.0f} s")
    sys.exit(1 if bad else 0)


def double_text(text, f):
    """The report with figure f doubled (printed with the same digits)."""
    printed = text[f.start:f.end]
    if f.kind == "target":
        v = float(printed) * 2
    else:
        v = float(printed.replace(",", "")) * 2
    d = decimals(printed)
    new = f"{v:.{d}f}" if d else f"{v:g}"
    if "," in printed:
        new = f"{v:,.0f}"
    return text[:f.start] + new + text[f.end:]


KINDS = ("delay", "energy", "leakage", "fo4", "ratio", "area", "vmin", "target")


def double(report_path, kind, out):
    text = open(report_path).read()
    rep = Report(text, report_path)
    figs = [f for f in rep.figs if f.kind == kind]
    if kind not in KINDS or not figs:
        sys.exit(f"usage: double REPORT KIND OUT; KIND one of {' '.join(KINDS)} (with a figure in the report)")
    f = figs[0]
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as fh:
        fh.write(double_text(text, f))
    print(f"{out}: {'/'.join(short(k) if k in CELLS else str(k) for k in f.key)} "
          f"{text[f.start:f.end]} doubled")


def every(report_path, sim_path):
    """Each figure doubled alone: the check must fail every copy."""
    text = open(report_path).read()
    sim = json.load(open(sim_path))
    area = layout_areas()
    rep = Report(text, report_path)
    if rep.errors:
        sys.exit("BENCH FAIL the report itself does not read:\n" + "\n".join(rep.errors))
    missed = []
    for f in rep.figs:
        if f.kind == "none" or f.value == 0:
            continue          # '-' and X = 0.00: nothing to double
        _, _, bad = run_check(double_text(text, f), sim, area, "copy", quiet=True)
        if not bad:
            missed.append("/".join(short(k) if k in CELLS else str(k) for k in f.key))
    n = len([f for f in rep.figs if f.kind != "none" and f.value != 0])
    print(f"BENCH {n - len(missed)} of {n} figures doubled alone fail the check")
    for m in missed:
        print(f"NOT CAUGHT doubled {m}")
    sys.exit(1 if missed else 0)


def main(argv):
    if len(argv) == 3 and argv[0] == "sim":
        simulate(argv[1], argv[2])
    elif len(argv) == 3 and argv[0] == "check":
        check(argv[1], argv[2])
    elif len(argv) == 4 and argv[0] == "double":
        double(argv[1], argv[2], argv[3])
    elif len(argv) == 3 and argv[0] == "every":
        every(argv[1], argv[2])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
