#!/usr/bin/env python3
"""Independent bench of the shifters' Liberty entries (issue 14).

usage: lib_bench.py sim <cell> <corner> <rc.spice> <out.json>
       lib_bench.py check <liberty.lib> <cell> <corner> <sim.json> [--clean <clean.lib>]

sim: ngspice on the cell's R+C netlist with decks, stimulus and measurements
of this script's own (no code of scripts/char/ or scripts/sim/ is used). Every
copy of the cell in a deck has its own supplies, input sources and load, so
each is measured alone. Two ngspice sessions:
- arcs: the A->X arc at three points of the spec's characterisation grid
  (smallest slew and load, centre slew and load, largest slew and load),
  A = 0 -> VDDL -> 0 with SLEEP = 0; the iso cell also SLEEP->X with A = 1 at
  the same three points of the SLEEP slews, SLEEP = 1 -> 0 -> 1. First a DC
  operating point: each input state (A = 0/1, SLEEP = 0, and SLEEP = 1 for the
  iso cell) is the DC value of one copy's sources (their PWL starts the
  transient), giving the leakage of each state and X's level there.
- range: two copies converting at the ends of the input voltage range as the
  spec derives it (the lowest characterised VDDL, characterisation.
  input_voltage_max) at the largest slew and load. Their own session: where a
  copy oscillates during the slow edge, its ns steps are paid for two copies,
  not for all.
ngspice writes the waveforms (X, each supply and input current); this script
reads them and measures: delay 50 % -> 50 % (input at half its swing, X at
VDDH/2), X transition 20-80 % of VDDH, internal energy per edge (both
supplies' energy over the phase from the edge to the next one, less the
settled power of the state before and after the X 50 % crossing -- the DC
operating points above -- less C_load*VDDH^2 on a rising X), input pin
capacitance (input charge over the ramp and as long again after it, / input
swing, at the smallest slew), the direction of X's edge after each input edge
(timing sense), how often X crosses VDDH/2 after each input edge, and X at the
end of each phase (full swing: the spec's tran rows xhi/xlo, judged by check).
Input slew is 20-80 % of a linear ramp: ramp = slew / 0.6. Each phase lasts
the ramp plus the spec's phase of the cell at the corner's process. Results in
SI units to out.json, with the CPU time of each session.

check: reads the Liberty with scripts/bench/libread.py (units from the file:
time_unit, capacitive_load_unit, voltage_unit, leakage_power_unit; energy in
capacitive_load_unit x voltage_unit^2) and compares with sim.json: every
table at the three points (relative error |bench - liberty| / liberty through
the spec's libbench rows), each leakage_power `when` state and
cell_leakage_power (their mean), rise/fall_capacitance of each input,
timing_sense against the simulated direction, every table's indices against
the spec grid, max_capacitance == the largest load and max_transition == the
largest slew (the bench showing full swing and one X edge per input edge
there), input_voltage_range == the spec's range (the bench converting at both
ends: full swing, one X edge per input edge). One line per entry and point;
exit 1 on any failure.
"""
import bisect
import json
import os
import re
import resource
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import libread  # noqa: E402
import ngs  # noqa: E402
spec = ngs.spec

CHECK = "libbench"
TABLES = {"timing": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
          "internal_power": ("rise_power", "fall_power")}
# Transient accuracy. chgtol (default 1e-14 C) is above the whole charge swing
# of X at the smallest load (0.5 fF x 1.8 V = 0.9 fC), so ngspice's
# truncation-error control did not see the output edge and stepped across a
# 3 ns transition in one step (7.3 ns read for 3.0 ns); at 1e-18 C it resolves
# every edge, and trtol=1 (default 7) takes its error estimate as it is. With
# these, every result at a 1 us max step agrees with a 20 ns max step, and with
# reltol 1e-5, within 0.2 % (pin charge 0.8 %): lsbuf_rwcm_1 and
# lsbuf_rwcm_iso_1 at tt, lsbuf_wcm_1 at ss.
OPTIONS = ".option chgtol=1e-18 trtol=1"
TMAX = 1e-6
T0 = 1e-6          # first edge of every copy; the state before it is the transient's DC point
SAME = 1e-9        # relative: a Liberty index or limit equals the spec's number (float noise only)
WAVE = "wave.txt"  # waveforms of a session, beside its deck
SUPPLY = {"VPWR": "vh", "VPB": "vh", "VDDL": "vl", "VGND": "0", "VNB": "0"}


# ------------------------------------------------------------------ the spec's grid and range
def grid():
    """slews, loads, SLEEP slews (s, F) and the three points (slew index, load index)."""
    g = spec.get("characterisation")
    slews, loads, sleeps = ([float(x) for x in g[k]] for k in ("slews", "loads", "sleep_slews"))
    pts = [(0, 0), (len(slews) // 2, len(loads) // 2), (len(slews) - 1, len(loads) - 1)]
    return slews, loads, sleeps, pts


def vin_range(cell):
    """input_voltage_range as the spec gives it for the cell (the lowest VDDL of
    the characterised corners up to the cell's input_voltage_max)."""
    return spec.input_voltage_range(cell)


# ------------------------------------------------------------------ decks
def pwl(v0, v1, ramp, hold):
    """v0 until T0, linear to v1 in ramp, hold, linear back to v0 in ramp."""
    t1 = T0 + ramp + hold
    pts = [(0, v0), (T0, v0), (T0 + ramp, v1), (t1, v1), (t1 + ramp, v0)]
    return "PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in pts) + ")"


def deck(cell, pins, corner, rc, copies, tstop, op):
    """One session: copies {j, vl, a, s (source values: 'DC x PWL(..)'), load};
    with op, a DC operating point first (each copy's supply power and X)."""
    vh = spec.corner(corner)["vddh"]
    L = [f"* lib_bench.py: {cell} at {corner}", ngs.header(corner, [rc]).rstrip(), OPTIONS]
    vecs, ctl = [], []
    for cp in copies:
        j = cp["j"]
        nodes = {"A": f"a{j}", "SLEEP": f"s{j}", "X": f"x{j}"}
        nodes.update({p: (n + str(j) if n != "0" else n) for p, n in SUPPLY.items()})
        bad = [p for p in pins if p not in nodes]
        if bad:
            sys.exit(f"BENCH FAIL no connection for pins {bad} of {cell}")
        L += [f"VH{j} vh{j} 0 {vh}", f"VL{j} vl{j} 0 {cp['vl']}", f"VA{j} a{j} 0 {cp['a']}"]
        vecs += [f"v(x{j})", f"i(VH{j})", f"i(VL{j})", f"i(VA{j})"]
        if "SLEEP" in pins:
            L.append(f"VS{j} s{j} 0 {cp['s']}")
            vecs.append(f"i(VS{j})")
        L += [f"XC{j} {' '.join(nodes[p] for p in pins)} {cell}", f"CL{j} x{j} 0 {cp['load']:.9g}"]
        ctl += [f"let p{j} = -{vh}*i(VH{j}) - {cp['vl']}*i(VL{j})", f"echo \"pdc{j} = $&p{j}\"",
                f"let xv{j} = v(x{j})", f"echo \"xdc{j} = $&xv{j}\""]
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    L += (["op"] + ctl) if op else []
    L += [f"tran {TMAX:.6g} {tstop:.9g} 0 {TMAX:.6g}", f"wrdata {WAVE} " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(L) + "\n"


def session(text, path):
    """Run one deck; ({name: value} it printed, waveforms {vector: [values]}, CPU s)."""
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    res = ngs.run(text, path)
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(os.path.dirname(path), WAVE)) as fh:
        names = [n.lower() for n in fh.readline().split()]
        cols = [[] for _ in names]
        for line in fh:
            for col, x in zip(cols, line.split()):
                col.append(float(x))
    return res, dict(zip(names, cols)), (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)


# ------------------------------------------------------------------ waveform measurement
class Wave:
    """One copy's waveform (time t, values y), linear between samples."""

    def __init__(self, t, y):
        self.t, self.y = t, y

    def at(self, x):
        t, y = self.t, self.y
        i = min(max(bisect.bisect_left(t, x), 1), len(t) - 1)
        return y[i - 1] + (y[i] - y[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])

    def crossings(self, level, a, b):
        """[(time, +1 rising / -1 falling)] of y through level in [a, b]."""
        t, y = self.t, self.y
        out = []
        for i in range(max(bisect.bisect_left(t, a), 1), min(bisect.bisect_right(t, b) + 1, len(t))):
            y0, y1 = y[i - 1], y[i]
            if (y0 < level) != (y1 < level):
                tc = t[i - 1] + (level - y0) * (t[i] - t[i - 1]) / (y1 - y0)
                if a <= tc <= b:
                    out.append((tc, 1 if y1 > y0 else -1))
        return out

    def integral(self, a, b):
        """Trapezoidal integral over [a, b], interpolated at both ends."""
        t, y = self.t, self.y
        lo, hi = max(bisect.bisect_right(t, a), 1), bisect.bisect_left(t, b)
        pts = [(a, self.at(a))] + [(t[i], y[i]) for i in range(lo, hi)] + [(b, self.at(b))]
        return sum(0.5 * (p[1] + q[1]) * (q[0] - p[0]) for p, q in zip(pts, pts[1:]))


def edge(x, vh, rising, a, b):
    """(time of X at VDDH/2, 20-80 % transition) of X's first edge of that direction in [a, b]."""
    d = 1 if rising else -1
    mid = [tc for tc, s in x.crossings(vh / 2, a, b) if s == d]
    if not mid:
        return None, None
    t50 = mid[0]
    far = [tc for tc, s in x.crossings((0.8 if rising else 0.2) * vh, t50, b) if s == d]
    near = [tc for tc, s in x.crossings((0.2 if rising else 0.8) * vh, a, t50) if s == d]
    return t50, (far[0] - near[-1]) if far and near else None


def phases(x, vh, e1, e2, end):
    """X at each phase end / VDDH, X's crossings of VDDH/2 per phase, the direction of each phase's X edge."""
    levels = [x.at(e1) / vh, x.at(e2) / vh, x.at(end) / vh]
    n = [len(x.crossings(vh / 2, e1, e2)), len(x.crossings(vh / 2, e2, end))]
    dirs = [(1 if b > 0.5 > a else -1 if a > 0.5 > b else 0) for a, b in zip(levels, levels[1:])]
    return levels, n, dirs


# ------------------------------------------------------------------ sim
def sim(cell, corner, rc, out):
    t_start = time.process_time()
    if corner not in spec.corners("characterise"):
        sys.exit(f"BENCH FAIL corner {corner} is not characterised (runs: characterise in the spec)")
    c = spec.corner(corner)
    vh, vl = c["vddh"], c["vddl"]
    pins = ngs.ports(rc, cell)
    if "A" not in pins or "X" not in pins:
        sys.exit(f"BENCH FAIL {cell} has no A -> X (pins {pins})")
    iso = "SLEEP" in pins
    settle = spec.phases(cell)[c["process"]]
    slews, loads, sleeps, pts = grid()
    vr = vin_range(cell)
    states = [dict(A=a, SLEEP=s) for s in ((0, 1) if iso else (0,)) for a in (0, 1)]

    def copy(pin, slew, load, vdl, state=None, **kw):
        """One copy: the input edges on pin, the other input fixed; its sources' DC values
        (the operating point) hold `state` where given, else the PWL's start."""
        ramp = slew / 0.6
        if pin == "A":
            a, s, vin, a0, s0 = pwl(0, vdl, ramp, settle), "PWL(0 0 1 0)", vdl, 0, 0
        else:
            a, s, vin, a0, s0 = f"PWL(0 {vdl} 1 {vdl})", pwl(vh, 0, ramp, settle), vh, 1, 1
        if state:
            a0, s0 = state["A"], state["SLEEP"]
        return dict(pin=pin, slew=slew, ramp=ramp, load=load, vl=vdl, vin=vin, state=state,
                    a=f"DC {vdl * a0:g} {a}", s=f"DC {vh * s0:g} {s}", **kw)

    arcs = [("A", slews, si, li) for si, li in pts] + ([("SLEEP", sleeps, si, li) for si, li in pts] if iso else [])
    if len(states) > len(arcs):
        sys.exit(f"BENCH FAIL {len(states)} input states for {len(arcs)} copies")
    # the operating point of input state k is read on copy k
    arcs = [copy(pin, sl[si], loads[li], vl, states[k] if k < len(states) else None, si=si, li=li)
            for k, (pin, sl, si, li) in enumerate(arcs)]
    ranges = [copy("A", slews[-1], loads[-1], v) for v in vr]
    for j, cp in enumerate(arcs + ranges):
        cp["j"] = j

    run = os.path.splitext(os.path.abspath(out))[0] + "_run"
    cpu, data = {}, dict(cell=cell, corner=corner, vddh=vh, vddl=vl, phase=settle, tmax=TMAX,
                         grid=dict(slews=slews, loads=loads, sleep_slews=sleeps, points=pts),
                         input_voltage_range=list(vr))
    got = {}
    for name, cps, op in (("arcs", arcs, True), ("range", ranges, False)):
        tstop = max(T0 + 2 * (cp["ramp"] + settle) for cp in cps)
        got[name] = session(deck(cell, pins, corner, rc, cps, tstop, op),
                            os.path.join(run, name, "bench.spice"))
        cpu[name] = got[name][2]

    # leakage and X level of every input state (DC operating point)
    res, w, _ = got["arcs"]
    leak, settled = [], {}
    for cp in arcs:
        if cp["state"] is None:
            continue
        st = cp["state"] if iso else {"A": cp["state"]["A"]}
        p, x = res.get(f"pdc{cp['j']}"), res.get(f"xdc{cp['j']}")
        if p is None or x is None:
            sys.exit(f"BENCH FAIL no operating point of {st} (see {run}/arcs/bench.log)")
        leak.append(dict(state=st, power=p, x=x / vh))
        settled[(cp["state"]["A"], cp["state"]["SLEEP"])] = p
    data["leakage"] = leak

    t = w["time"]
    data["arcs"], data["caps"], data["sense"] = {}, {}, {}
    for cp in arcs:
        j, ramp, pin = cp["j"], cp["ramp"], cp["pin"]
        x = Wave(t, w[f"v(x{j})"])
        # supply power of this copy: both ideal sources, i() = current into their + node
        p = Wave(t, [-(vh * a + cp["vl"] * b) for a, b in zip(w[f"i(vh{j})"], w[f"i(vl{j})"])])
        e1, e2 = T0, T0 + ramp + settle          # the two input edges start here
        end = e2 + ramp + settle
        levels, n, dirs = phases(x, vh, e1, e2, end)
        first = 1 if pin == "A" else -1          # A rises first; SLEEP falls first
        sense = ("positive_unate" if dirs == [first, -first] else
                 "negative_unate" if dirs == [-first, first] else f"none (X edges {dirs})")
        # X rises in the phase after the first edge (A rising, SLEEP falling), falls after the second
        tr, sr = edge(x, vh, True, e1, e2)
        tf, sf = edge(x, vh, False, e2, end)
        d = dict(slew=cp["slew"], load=cp["load"], si=cp["si"], li=cp["li"], sense=sense,
                 x_end=levels[1:], x_edges=n, rise_transition=sr, fall_transition=sf,
                 cell_rise=None if tr is None else tr - (e1 + ramp / 2),
                 cell_fall=None if tf is None else tf - (e2 + ramp / 2))
        # settled power of the state with X low (before the first edge, after the second) and high
        lo = settled[(0, 0)] if pin == "A" else settled[(1, 1)]
        hi = settled[(1, 0)]
        if tr is not None:
            d["rise_power"] = p.integral(e1, e2) - lo * (tr - e1) - hi * (e2 - tr) - cp["load"] * vh * vh
        if tf is not None:
            d["fall_power"] = p.integral(e2, end) - hi * (tf - e2) - lo * (end - tf)
        data["arcs"].setdefault(pin, []).append(d)
        data["sense"].setdefault(pin, set()).add(sense)
        if cp["si"] == 0:
            # input pin charge over the ramp and as long again after it, at the smallest slew
            q = Wave(t, w[f"i(va{j})" if pin == "A" else f"i(vs{j})"])
            q1, q2 = (abs(q.integral(e, e + 2 * ramp)) / cp["vin"] for e in (e1, e2))
            data["caps"][pin] = dict(rise=q1, fall=q2) if first > 0 else dict(rise=q2, fall=q1)
    data["sense"] = {k: " / ".join(sorted(v)) for k, v in data["sense"].items()}

    _, w, _ = got["range"]
    data["ranges"] = []
    for cp in ranges:
        x = Wave(w["time"], w[f"v(x{cp['j']})"])
        levels, n, dirs = phases(x, vh, T0, T0 + cp["ramp"] + settle, T0 + 2 * (cp["ramp"] + settle))
        data["ranges"].append(dict(vddl=cp["vl"], slew=cp["slew"], load=cp["load"], x_end=levels[1:],
                                   x_edges=n, x_dirs=dirs))
    data["cpu"] = dict(ngspice_s=cpu, python_s=time.process_time() - t_start)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as fh:
        json.dump(data, fh, indent=1, sort_keys=True)
        fh.write("\n")
    tot = sum(cpu.values())
    print(f"BENCH {cell} {corner}: ngspice CPU {tot:.1f} s ("
          + ", ".join(f"{k} {v:.1f} s" for k, v in cpu.items())
          + f"), this script {data['cpu']['python_s']:.1f} s -> {out}")


# ------------------------------------------------------------------ check
def when_states(expr, states):
    """The states (dicts pin -> 0/1) in which a `when` expression of !, &, |, () holds."""
    toks = re.findall(r"\s*([A-Za-z_]\w*|[!&|()])", expr)
    if "".join(toks) != re.sub(r"\s", "", expr):
        raise ValueError(f"when {expr!r}: not an expression of pins with ! & | ()")
    py = " ".join({"!": "not", "&": "and", "|": "or"}.get(k, k if k in "()" else f"_{k}") for k in toks)
    out = []
    for st in states:
        names = {f"_{p}": bool(v) for p, v in st.items()}
        unknown = {k[1:] for k in re.findall(r"_\w+", py)} - set(st)
        if unknown:
            raise ValueError(f"when {expr!r}: pins {sorted(unknown)} are not inputs of the cell")
        if eval(py, {"__builtins__": {}}, names):   # noqa: S307 (tokens checked above)
            out.append(st)
    return out


class Report:
    """Verdict lines; each failure is kept by its key (the entry and point it is about)."""

    def __init__(self, cell, corner, out=print):
        self.cell, self.corner, self.out = cell, corner, out
        self.failed, self.worst = [], {}

    def line(self, ok, key, detail=""):
        if not ok:
            self.failed.append(key)
        self.out(f"LIBBENCH {self.cell} {self.corner} {key}{': ' + detail if detail else ''} {'ok' if ok else 'FAIL'}")

    def rel(self, metric, where, bench, lib):
        """Relative error of bench against the Liberty value, gated by the spec's libbench row."""
        key = f"{metric} {where}"
        rows = [r for r in spec.limits(CHECK, self.cell, self.corner) if r["metric"] == metric]
        if not rows:
            return self.line(False, key, f"no {CHECK} row for it in the spec")
        err = None if bench is None or not lib else (bench - lib) / lib
        oks = [spec.gate(r, err) for r in rows]
        shown = "missing" if err is None else f"{err * 100:+.2f} %"
        b = "missing" if bench is None else f"{bench:.5g}"
        self.line(all(ok for ok, _ in oks), key, f"bench {b} liberty {lib:.5g} error {shown}"
                  + "".join(f" [{t}]" for ok, t in oks if not ok))
        if err is not None and abs(err) >= abs(self.worst.get(metric, (0, ""))[0]):
            self.worst[metric] = (err, where)


def same(a, b):
    return abs(a - b) <= SAME * max(abs(a), abs(b))


def check(lib_path, cell, corner, sim_path, out=print):
    """Compare one Liberty with the simulation; returns the Report (its .failed keys)."""
    data = json.load(open(sim_path))
    rep = Report(cell, corner, out)
    if (data["cell"], data["corner"]) != (cell, corner):
        rep.line(False, "simulation", f"{sim_path} holds {data['cell']} at {data['corner']}")
        return rep
    c = spec.corner(corner)
    slews, loads, sleeps, pts = grid()
    rep.line(data["grid"] == dict(slews=slews, loads=loads, sleep_slews=sleeps, points=[list(p) for p in pts]),
             "simulated grid", f"equals the spec's characterisation grid ({sim_path})")
    lib = libread.read(lib_path)
    u = libread.units(lib)
    tu, vu, cu, pu = u["t"], u["v"], u["c"], u["p"]
    eu = cu * vu * vu
    out(f"LIBBENCH {cell} {corner}: {lib_path} (units: time {tu:g} s, capacitance {cu:g} F, "
        f"voltage {vu:g} V, leakage {pu:g} W, energy {eu:g} J) against {sim_path}")
    rep.line(same(lib.num("nom_voltage") * vu, c["vddh"]), "nom_voltage",
             f"{lib.attrs['nom_voltage']} is VDDH of {corner}")
    cg = lib.one("cell", cell)
    xpin = cg.one("pin", "X")
    rows = {r["metric"]: r for r in spec.limits("tran", cell, corner)}

    def converts(d, key):
        """Full swing (spec tran rows xhi/xlo: X high after the first input edge, low after
        the second) and X through VDDH/2 once after each input edge."""
        res = [spec.gate(rows["xhi"], d["x_end"][0]), spec.gate(rows["xlo"], d["x_end"][1])]
        once = d["x_edges"] == [1, 1]
        rep.line(all(ok for ok, _ in res) and once, key, f"{', '.join(t for _, t in res)}; X crosses VDDH/2 "
                 f"{d['x_edges'][0]} x after the first input edge, {d['x_edges'][1]} x after the second"
                 + ("" if once else " (not once each)"))
        return all(ok for ok, _ in res) and once

    # ---- arcs: indices, values at the three points, timing sense, max_transition
    for pin, points in sorted(data["arcs"].items()):
        idx1 = [v / tu for v in (slews if pin == "A" else sleeps)]
        idx2 = [v / cu for v in loads]
        for kind, keys in TABLES.items():
            groups = [g for g in xpin.find(kind) if g.attrs.get("related_pin") == pin]
            if len(groups) != 1:
                rep.line(False, f"{pin}->X {kind}", f"{len(groups)} groups")
                continue
            g = groups[0]
            if kind == "timing":
                ts = g.attrs.get("timing_sense")
                rep.line(ts == data["sense"][pin], f"{pin}->X timing_sense",
                         f"liberty {ts}, simulated {data['sense'][pin]}")
            for k in keys:
                tabs = g.find(k)
                if len(tabs) != 1:
                    rep.line(False, f"{pin}->X {k}", f"{len(tabs)} tables")
                    continue
                i1, i2, vals = tabs[0].table()
                ok = len(i1) == len(idx1) and len(i2) == len(idx2) and all(map(same, i1, idx1)) \
                    and all(map(same, i2, idx2))
                rep.line(ok, f"{pin}->X {k} indices", f"index_1 {i1} index_2 {i2}"
                         + ("" if ok else f", the spec's: {[float(f'{v:.6g}') for v in idx1]} "
                            f"{[float(f'{v:.6g}') for v in idx2]}"))
                if not ok:
                    continue
                scale = eu if "power" in k else tu
                for d in points:
                    rep.rel(k, f"{pin}->X [{d['si']}][{d['li']}] (slew {d['slew']:.3g} s, load {d['load']:.3g} F)",
                            d.get(k), vals[d["si"]][d["li"]] * scale)
        for d in points:
            if (d["si"], d["li"]) != (len(idx1) - 1, len(idx2) - 1):
                rep.line(d["x_edges"] == [1, 1], f"{pin}->X [{d['si']}][{d['li']}] edges",
                         f"X crosses VDDH/2 {d['x_edges']} times after the two input edges")
        # max_transition: the largest slew of the grid, where the bench shows the cell converting
        big = [d for d in points if (d["si"], d["li"]) == (len(idx1) - 1, len(idx2) - 1)]
        ok = bool(big) and converts(big[0], f"{pin}->X at the largest slew and load")
        pg = cg.one("pin", pin)
        mt = pg.num("max_transition") * tu if "max_transition" in pg.attrs else None
        want = max(slews if pin == "A" else sleeps)
        rep.line(mt is not None and same(mt, want) and ok, f"{pin} max_transition",
                 f"{mt} s: the largest slew of the grid {want:g} s{'' if ok else ', where the cell fails'}")
        if pin == "A":
            mc = xpin.num("max_capacitance") * cu if "max_capacitance" in xpin.attrs else None
            rep.line(mc is not None and same(mc, max(loads)) and ok, "X max_capacitance",
                     f"{mc} F: the largest load of the grid {max(loads):g} F{'' if ok else ', where the cell fails'}")

    # ---- input pins: rise / fall capacitance
    for pin, cap in sorted(data["caps"].items()):
        pg = cg.one("pin", pin)
        for k in ("rise", "fall"):
            a = f"{k}_capacitance"
            rep.rel(a, pin, cap[k], pg.num(a) * cu if a in pg.attrs else 0)

    # ---- leakage: every state once, X at its level there, the cell value their mean
    states = [d["state"] for d in data["leakage"]]
    seen = set()
    for g in cg.find("leakage_power"):
        w = g.attrs.get("when", "")
        try:
            hit = when_states(w, states)
        except ValueError as e:
            rep.line(False, f"leakage_power when \"{w}\"", str(e))
            continue
        if len(hit) != 1:
            rep.line(False, f"leakage_power when \"{w}\"", f"holds in {len(hit)} simulated states, not one")
            continue
        d = next(x for x in data["leakage"] if x["state"] == hit[0])
        seen.add(json.dumps(hit[0], sort_keys=True))
        rep.rel("leakage_power", f"when \"{w}\"", d["power"], g.num("value") * pu)
        ok, text = spec.gate(rows["xhi" if d["state"]["A"] and not d["state"].get("SLEEP") else "xlo"], d["x"])
        rep.line(ok, f"operating point {d['state']}", f"X {text}")
    for st in states:
        rep.line(json.dumps(st, sort_keys=True) in seen, f"leakage state {st}", "named by one leakage_power group")
    mean = sum(d["power"] for d in data["leakage"]) / len(data["leakage"])
    rep.rel("leakage_power", "cell_leakage_power (mean of the states)", mean, cg.num("cell_leakage_power") * pu)

    # ---- input voltage range: the spec's, and the cell converts at both ends
    lo_hi = vin_range(cell)
    ivr = cg.complex.get("input_voltage_range")
    got = [float(v) * vu for v in ivr[0]] if ivr else None
    rep.line(bool(got) and len(got) == 2 and all(map(same, got, lo_hi)), "input_voltage_range",
             f"{got} V, the spec's {list(lo_hi)} V")
    for v in lo_hi:
        r = [d for d in data["ranges"] if same(d["vddl"], v)]
        if not r:
            rep.line(False, f"conversion at VDDL {v:g} V", "not simulated")
        for d in r:
            converts(d, f"conversion at VDDL {v:g} V (slew {d['slew']:.3g} s, load {d['load']:.3g} F)")

    for m, (err, where) in sorted(rep.worst.items()):
        out(f"LIBBENCH {cell} {corner} worst {m}: {err * 100:+.2f} % at {where}")
    return rep


def check_main(argv):
    """check <lib> <cell> <corner> <sim.json> [--clean <clean.lib>]: exit 1 on a failure;
    with --clean (a damaged copy against the file it was made from), exit 1 only on a
    failure the clean file does not have, so each one counted is the damage's."""
    lib, cell, corner, sim_path = argv[:4]
    if len(argv) == 4:
        rep = check(lib, cell, corner, sim_path)
        print(f"LIBBENCH {cell} {corner}: {'FAIL, ' + str(len(rep.failed)) + ' failed' if rep.failed else 'pass'}")
        return 1 if rep.failed else 0
    if len(argv) != 6 or argv[4] != "--clean":
        sys.exit(__doc__)
    before = set(check(argv[5], cell, corner, sim_path, out=lambda _: None).failed)
    rep = check(lib, cell, corner, sim_path)
    new = [k for k in rep.failed if k not in before]
    print(f"LIBBENCH {cell} {corner}: {len(rep.failed)} failed, {len(before)} of them on the clean "
          f"{argv[5]} too; new: {'; '.join(new) if new else 'none'}")
    return 1 if new else 0

def main(argv):
    if len(argv) == 5 and argv[0] == "sim":
        ngs.kit()
        sim(*argv[1:])
        return 0
    if len(argv) in (5, 7) and argv[0] == "check":
        return check_main(argv[1:])
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
