"""The benches of the kit comparison: our up-shifters and the kit's
sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 in one bench, at one corner of the
spec (spec/sky130_ulvls.yaml).

Used by scripts/report_compare_kit.py (reports/compare_kit.md) and by the
VDDL margin check scripts/checks/vmin.py, so the report's minimum-VDDL sweep
and the check run the same bench and judge full swing by one test: the rows of
check "vmin" in the spec, through spec.gate.

- our cells: Magic R+C extracted netlists build/<cell>/<cell>_rc.spice;
- kit cell: transistor netlist of sky130_fd_sc_hd.spice, copied under a new name with its internal net
  a_424_82# (left unconnected in the shipped .spice; the CDL/LEF show it is the second VGND rail) made a
  port, and a wrapper tying it to VGND;
- same bench for all: load 4 x sky130_fd_sc_hd__inv_1 inputs (own VDDH source, not counted), linear input
  ramp 0 <-> VDDL, options gear / reltol 1e-4 / abstol 1e-15 / gmin 1e-15;
- FO4 = mean rise/fall delay of the middle stage of an inv_1 chain, each stage loaded by 4 inv_1,
  supplied at VDDL;
- static power (leakage) of each input state from the DC operating point (bench "op"), as the Liberty's
  (scripts/char/char_cell.py): the end of a transient phase has not settled where nodes move on pA into fF
  (lsbuf_rwcm_1, A = 0 at 0.30 V: 107 pW averaged near the end of a 40 us phase, 40 pW settled); the iso
  cell also with SLEEP = VPWR;
- energy per transition: mean over the rising and the falling input edge of the supply energy in a window
  after the edge less the operating-point static power of the new input state over the window (Bench.energy).
"""
import os
import re
import subprocess
import sys
import threading

import spice

spec = spice.spec
ROOT = spice.ROOT
LIB = "sky130_ulvls"
OURS = [f"{LIB}__lsbuf_wcm_1", f"{LIB}__lsbuf_rwcm_1", f"{LIB}__lsbuf_rwcm_iso_1"]
KIT = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
KITP = KIT + "_vgnd2"           # our copy with a_424_82# as a port
CELLS = OURS + [KIT]
SHORT = {OURS[0]: "lsbuf_wcm_1", OURS[1]: "lsbuf_rwcm_1", OURS[2]: "lsbuf_rwcm_iso_1", KIT: "kit isowell_4"}
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15"
# input edges as in the transient check (scripts/checks/shifter_tran.py)
SLEW = float(spec.get("conditions.tran_slew"))
T1 = float(spec.get("conditions.tran_t1"))
MAX_JOBS = 4                     # ngspice processes at most (a shared machine)


class SimAbort(RuntimeError):
    """ngspice aborted the transient (timestep too small)."""


def jobs():
    """ngspice processes at a time: JOBS (default 2), capped at MAX_JOBS."""
    try:
        n = int(os.environ.get("JOBS", "2"))
    except ValueError:
        sys.exit(f"error: JOBS must be an integer, not '{os.environ['JOBS']}'")
    if n < 1:
        sys.exit("error: JOBS must be >= 1")
    if n > MAX_JOBS:
        print(f"JOBS={n} capped at {MAX_JOBS} ngspice processes (shared machine)")
        n = MAX_JOBS
    return n


def kit_spice():
    return os.path.join(spice.pdk_root(), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def rc_netlist(cell):
    """Our cell's Magic R+C extracted netlist (made by make)."""
    return os.path.join(ROOT, "build", cell, f"{cell}_rc.spice")


# ------------------------------------------------------------------ netlists
def build_netlists(out):
    """Bring our R+C netlists up to date with make; write the patched kit netlist into out.
    Returns {cell: netlist} for CELLS."""
    targets = [os.path.relpath(rc_netlist(c), ROOT) for c in OURS]
    p = subprocess.run(["make", "-s"] + targets, cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        sys.exit(f"error: make {' '.join(targets)} failed:\n{p.stdout}{p.stderr}")
    net = {c: rc_netlist(c) for c in OURS}
    net[KIT] = kit_netlist(out)
    return net


def kit_netlist(out):
    """Write the kit cell's netlist, patched (see the module docstring), into out; returns its path."""
    text = open(kit_spice()).read()
    m = re.search(rf"^\.subckt {KIT} (.*?)^\.ends", text, re.M | re.S)
    if not m:
        sys.exit(f"error: no .subckt {KIT} in {kit_spice()}")
    body = m.group(0)
    head = body.splitlines()[0].split()
    if head[2:] != ["A", "LOWLVPWR", "VGND", "VNB", "VPB", "VPWR", "X"]:
        sys.exit(f"error: unexpected pins of {KIT}: {head[2:]}")
    if "a_424_82#" not in body or "a_424_82#" in head:
        sys.exit(f"error: {KIT}: net a_424_82# not found as an internal net; re-check the kit-netlist trap")
    body = body.replace(f".subckt {KIT} A LOWLVPWR VGND VNB VPB VPWR X",
                        f".subckt {KITP} A LOWLVPWR VGND VNB VPB VPWR X a_424_82#", 1)
    os.makedirs(out, exist_ok=True)
    kp = os.path.join(out, f"{KITP}.spice")
    with open(kp, "w") as fh:
        fh.write(f"* {KIT} from {kit_spice()}\n* renamed {KITP}; internal net a_424_82# (second VGND rail in\n"
                 "* the kit CDL/LEF, unconnected in the kit .spice) made a port; the wrapper ties it to VGND.\n")
        fh.write(body + "\n")
    return kp


def wrapper(cell, net, sleep="VGND"):
    """.subckt dut A X VDDL VPWR VGND around the cell (wells on their rails, SLEEP tied to `sleep`)."""
    if cell == KIT:
        inst = f"X0 A VDDL VGND VGND VPWR VPWR X VGND {KITP}"
    else:
        conn = {"A": "A", "SLEEP": sleep, "X": "X", "VDDL": "VDDL", "VPWR": "VPWR", "VGND": "VGND",
                "VPB": "VPWR", "VNB": "VGND"}
        inst = "X0 " + " ".join(conn[p] for p in spice.subckt_ports(net, cell)) + f" {cell}"
    return f".subckt dut A X VDDL VPWR VGND\n{inst}\n.ends dut"


# ------------------------------------------------------------------ benches
HEAD = f"""* compare_kit bench (generated by scripts/sim/kitbench.py)
.lib @MODELS@ @CORNER@
.include @KITSPICE@
.include @NETLIST@
{OPTIONS}
.temp @TEMP@
"""

TRAN = HEAD + """* Input A: linear ramp 0 <-> VDDL, 10-90 % slew @SLEW@ s; rises at T1, falls at T1+TH.
* Load on X: 4 x sky130_fd_sc_hd__inv_1 on their own VDDH source VLD (not counted).
* Step guide: a PWL source whose breakpoints hold the time step fine after each input edge (or nothing).
@WRAPPER@
@GUIDE@
.param vh=@VDDH@ vl=@VDDL@ tr={@SLEW@/0.8} t1=@T1@ th=@TH@ tl=@TL@
VH vh 0 {vh}
VL vl 0 {vl}
VLD vld 0 {vh}
VIN a 0 PWL(0 0 {t1} 0 {t1+tr} {vl} {t1+th} {vl} {t1+th+tr} 0)
XDUT a x vl vh 0 dut
XL1 x 0 0 vld vld y1 sky130_fd_sc_hd__inv_1
XL2 x 0 0 vld vld y2 sky130_fd_sc_hd__inv_1
XL3 x 0 0 vld vld y3 sky130_fd_sc_hd__inv_1
XL4 x 0 0 vld vld y4 sky130_fd_sc_hd__inv_1
.control
let tstop=@T1@+@TH@+@TL@
tran @TSTEP@ $&tstop 0 @TMAX@
let pvh=-v(vh)*i(VH)
let pvl=-v(vl)*i(VL)
let t2=@T1@+@TH@
let tend=tstop
let tw=@TW@
let te=tw/50
let tplh=-1
let tphl=-1
let Xhi=-1
let Xlo=-1
meas tran Xhi find v(x) at={t2-te}
meas tran Xlo find v(x) at={tend-te}
meas tran tplh trig v(a) val={@VDDL@/2} rise=1 targ v(x) val={@VDDH@/2} rise=1
meas tran tphl trig v(a) val={@VDDL@/2} fall=1 targ v(x) val={@VDDH@/2} fall=1
* supply energy in a window of @TE@ s from each input edge (<= the phase); the static part is
* taken off in Python with the operating-point power of the state (Bench.energy)
meas tran EHr integ pvh from=@T1@ to={@T1@+@TE@}
meas tran ELr integ pvl from=@T1@ to={@T1@+@TE@}
meas tran EHf integ pvh from={t2} to={t2+@TE@}
meas tran ELf integ pvl from={t2} to={t2+@TE@}
echo "RES tplh= $&tplh tphl= $&tphl Xhi= $&Xhi Xlo= $&Xlo"
echo "RES EHr= $&EHr ELr= $&ELr EHf= $&EHf ELf= $&ELf"
.endc
.end
"""

OP = HEAD + """* DC operating point of the two input states, A = 0 and A = VDDL, each on its own supplies (SLEEP as the
* wrapper ties it); X loaded by 4 x inv_1 on their own VDDH source VLD (not counted).
@WRAPPER@
.param vh=@VDDH@ vl=@VDDL@
VLD vld 0 {vh}
VH0 vh0 0 {vh}
VL0 vl0 0 {vl}
VH1 vh1 0 {vh}
VL1 vl1 0 {vl}
VA1 a1 0 {vl}
XD0 0  x0 vl0 vh0 0 dut
XD1 a1 x1 vl1 vh1 0 dut
XL01 x0 0 0 vld vld y01 sky130_fd_sc_hd__inv_1
XL02 x0 0 0 vld vld y02 sky130_fd_sc_hd__inv_1
XL03 x0 0 0 vld vld y03 sky130_fd_sc_hd__inv_1
XL04 x0 0 0 vld vld y04 sky130_fd_sc_hd__inv_1
XL11 x1 0 0 vld vld y11 sky130_fd_sc_hd__inv_1
XL12 x1 0 0 vld vld y12 sky130_fd_sc_hd__inv_1
XL13 x1 0 0 vld vld y13 sky130_fd_sc_hd__inv_1
XL14 x1 0 0 vld vld y14 sky130_fd_sc_hd__inv_1
.control
op
let ih0 = -i(VH0)
let il0 = -i(VL0)
let ih1 = -i(VH1)
let il1 = -i(VL1)
let x0 = v(x0)
let x1 = v(x1)
echo "RES IH0= $&ih0 IL0= $&il0 IH1= $&ih1 IL1= $&il1 X0= $&x0 X1= $&x1"
.endc
.end
"""

FO4 = HEAD + """* FO4: chain of sky130_fd_sc_hd__inv_1 on VDDL; every stage output drives the next stage + 3 dummy inv_1.
* Input: linear ramp 0 <-> VDDL (@SLEW@ s); S3 (middle stage, in -> n3) is measured; @T1@ = rise, @T1@+@TH@ = fall.
.param vl=@VDDL@ tr=@SLEW@
VL vl 0 {vl}
VIN n0 0 PWL(0 0 @T1@ 0 {@T1@+tr} {vl} {@T1@+@TH@} {vl} {@T1@+@TH@+tr} 0)
.subckt st in out vl
X0 in 0 0 vl vl out sky130_fd_sc_hd__inv_1
XD1 out 0 0 vl vl d1 sky130_fd_sc_hd__inv_1
XD2 out 0 0 vl vl d2 sky130_fd_sc_hd__inv_1
XD3 out 0 0 vl vl d3 sky130_fd_sc_hd__inv_1
.ends st
XS1 n0 n1 vl st
XS2 n1 n2 vl st
XS3 n2 n3 vl st
XS4 n3 n4 vl st
XS5 n4 n5 vl st
X6 n5 0 0 vl vl n6 sky130_fd_sc_hd__inv_1
.control
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let d1=-1
let d2=-1
let s1=-1
let s2=-1
* first input edge: n0 rise -> n2 rise -> n3 fall (tphl of S3); second edge: n3 rise (tplh)
meas tran d1 trig v(n2) val={@VDDL@/2} rise=1 targ v(n3) val={@VDDL@/2} fall=1
meas tran d2 trig v(n2) val={@VDDL@/2} fall=1 targ v(n3) val={@VDDL@/2} rise=1
meas tran s1 trig v(n3) val={0.9*@VDDL@} fall=1 targ v(n3) val={0.1*@VDDL@} fall=1
meas tran s2 trig v(n3) val={0.1*@VDDL@} rise=1 targ v(n3) val={0.9*@VDDL@} rise=1
echo "RES tphl= $&d1 tplh= $&d2 tf= $&s1 tr= $&s2"
.endc
.end
"""

TEMPLATES = {"tran": TRAN, "op": OP, "fo4": FO4, "empty": "* nothing\n"}


def fmt_t(x):
    return f"{x:.3g}"


def swing_rows(cell, corner):
    """Rows of check "vmin" (full swing, both edges measurable) for cell at corner. The kit cell is held
    to the rows every one of our shifters shares: the same test for every cell of the comparison."""
    if cell in OURS:
        rows = spec.limits("vmin", cell, corner)
    else:
        rows = [r for r in spec.limits("vmin", OURS[0], corner)
                if all(r in spec.limits("vmin", c, corner) for c in OURS[1:])]
    if not rows:
        sys.exit(f"error: the spec holds no vmin rows for {cell} at {corner}")
    return rows


def sweep_phases(vref, v):
    """Phases of the full-swing test at VDDL v (corner VDDL vref), in the order they are tried: 40 us at
    vref (20 us above it), x10 per 100 mV below; then x4, x16, x64 before a failure counts."""
    ph = max(40e-6, 40e-6 * 10 ** ((vref - v) / 0.10)) if v <= vref else 20e-6
    return [ph * 4 ** k for k in range(4)]


class Bench:
    """The benches at one corner of the spec on the netlists `net` ({cell: netlist}); at most `jobs`
    ngspice runs at a time; decks and logs under `out`."""

    def __init__(self, out, corner, jobs, net):
        self.out = out
        self.name = corner
        self.corner = spec.corner(corner)
        self.jobs = jobs
        self.sem = threading.Semaphore(jobs)
        self.net = net
        self.wrap = {c: wrapper(c, p) for c, p in net.items()}
        self.rows = {c: swing_rows(c, corner) for c in net}
        os.makedirs(out, exist_ok=True)
        self.bench = {}
        for k, text in TEMPLATES.items():
            self.bench[k] = os.path.join(out, f"{k}.spice")
            with open(self.bench[k], "w") as fh:
                fh.write(text)

    def run(self, bench, netlist, name, vddl, **keys):
        """Bench `bench` (a key of TEMPLATES) through spice.run under the process limit, in its own
        directory <out>/<name>/ (own .spiceinit); failed .meas are tolerated (value stays -1), other
        errors not. Returns the RES values (lower-case keys)."""
        out = os.path.join(self.out, name, name)
        c = dict(self.corner, vddl=vddl)
        keys.setdefault("KITSPICE", kit_spice())
        with self.sem:
            try:
                spice.run(self.bench[bench], c, netlist, out, **keys)
            except RuntimeError:
                log = open(out + ".log").read()
                rest = [l for l in log.splitlines() if re.match(r"^Error|.*fatal", l, re.I)
                        and not l.startswith("Error: measure")]
                if "Timestep too small" in log:
                    raise SimAbort(f"{out}.log: timestep too small, transient aborted")
                if rest or "RES " not in log:
                    raise
        log = open(out + ".log").read()
        res = {k.lower(): float(v) for k, v in re.findall(r"(\w+)= ([-+0-9.eE]+)",
                                                          " ".join(l for l in log.splitlines() if l.startswith("RES")))}
        if not res:
            raise RuntimeError(f"no RES lines in {out}.log")
        return res

    def full_swing(self, cell, r):
        """The rows of check "vmin" broken by a tran result r (X in V; the rows hold X relative to VDDH)."""
        vh = self.corner["vddh"]
        m = dict(r, xhi=r["xhi"] / vh, xlo=r["xlo"] / vh)
        return [text for ok, text in (spec.gate(row, m.get(row["metric"])) for row in self.rows[cell]) if not ok]

    def tran(self, cell, vddl, slew, t1, ph, tw, tmax, tag, te=None, guide=None):
        """Rising input edge at t1, falling at t1 + ph, end at t1 + 2 ph; X sampled tw/50 before the end of
        each phase; supply energy (raw) in a window te (default the phase) from each edge. guide = [(edges,
        start, step, span)]: after each input edge named in edges ("r", "f" or both) the time step is held at
        most `step` for `span` from `start` on (breakpoints of a PWL source driving a resistor alone), tmax
        elsewhere."""
        keys = dict(WRAPPER=self.wrap[cell], SLEW=fmt_t(slew), T1=fmt_t(t1), TH=fmt_t(ph), TL=fmt_t(ph),
                    TW=fmt_t(tw), TSTEP=fmt_t(tmax), TMAX=fmt_t(tmax), TE=fmt_t(te or ph), GUIDE="")
        if guide:
            at = {"r": t1, "f": t1 + ph}
            pts = sorted({round(at[e] + start + k * step, 15) for edges, start, step, span in guide for e in edges
                          for k in range(int(round(span / step)) + 1)})
            keys["GUIDE"] = ("VGUIDE guide 0 PWL(0 0 " + " ".join(f"{t:.9g} 0" for t in pts if t < t1 + 2 * ph)
                             + f" {t1 + 2 * ph:.9g} 0)\nRGUIDE guide 0 1")
            keys["TSTEP"] = fmt_t(min(g[2] for g in guide))
        r = self.run("tran", self.net[cell], f"{SHORT[cell].replace(' ', '_')}_{tag}_{vddl:.2f}", vddl, **keys)
        r["vddl"] = vddl
        r["fails"] = self.full_swing(cell, r)
        r["ok"] = not r["fails"]
        r["slew"] = slew
        r["te"] = te or ph
        return r

    def tran_retry(self, cell, vddl, slew, ph, tmax, te, guide=None):
        """Main run at the kit's lowest VDDL; an aborted transient is re-run with the max step x2, x4."""
        for k in (1, 2, 4):
            try:
                r = self.tran(cell, vddl, slew, T1, ph, ph / 4, tmax * k, "main", te, guide)
                r["tmax"] = tmax * k
                return r
            except SimAbort:
                if k == 4:
                    raise

    def op(self, cell, vddl, sleep="VGND", tag="op"):
        """DC operating point of A = 0 and A = VDDL (bench "op"): supply powers (W) ph0, pl0, ph1, pl1
        (VDDH, VDDL; A = 0, 1) and X (V) x0, x1."""
        wrap = self.wrap[cell] if sleep == "VGND" else wrapper(cell, self.net[cell], sleep=sleep)
        r = self.run("op", self.net[cell], f"{SHORT[cell].replace(' ', '_')}_{tag}_{vddl:.2f}", vddl, WRAPPER=wrap)
        vh = self.corner["vddh"]
        return dict(ph0=r["ih0"] * vh, pl0=r["il0"] * vddl, ph1=r["ih1"] * vh, pl1=r["il1"] * vddl,
                    x0=r["x0"], x1=r["x1"], vddl=vddl)

    @staticmethod
    def energy(r, op):
        """Energy per transition (J) from the supply energy in the window after each edge of a tran result r
        less the operating-point static power (op) of the new input state over the window; mean over the two
        edges, per supply: (VDDH, VDDL). Over a rise-fall cycle this is the supply energy above the static
        power of the input state; one edge alone is not defined where a state's static power over the delay
        is comparable to the transition energy (the static current of the new state starts with X, not with
        A), so only the mean is returned."""
        te = r["te"]
        eh = ((r["ehr"] - op["ph1"] * te) + (r["ehf"] - op["ph0"] * te)) / 2
        el = ((r["elr"] - op["pl1"] * te) + (r["elf"] - op["pl0"] * te)) / 2
        return eh, el

    def fo4(self, vddl, tag):
        # phase length: ~25 ns per stage at 0.9 V, ~100-300 us at 0.3 V; grown x5 until both edges are measured
        ph = 200e-9 if vddl >= 0.6 else (100e-6 if vddl >= 0.4 else 5e-3)
        slew = ph / 100
        for _ in range(4):
            r = self.run("fo4", self.bench["empty"], f"fo4_{tag}_{vddl:.2f}", vddl,
                         SLEW=fmt_t(slew), T1=fmt_t(ph / 10), TH=fmt_t(ph), TSTOP=fmt_t(ph / 10 + 2 * ph),
                         TSTEP=fmt_t(ph / 4000), TMAX=fmt_t(ph / 4000))
            if min(r["tphl"], r["tplh"], r["tf"], r["tr"]) > 0 and max(r["tf"], r["tr"]) < ph / 3:
                r["fo4"] = (r["tphl"] + r["tplh"]) / 2
                r["slew"] = (r["tf"] + r["tr"]) / 2
                return r
            ph *= 5
        raise RuntimeError(f"FO4 at VDDL {vddl} V not measurable")

    def sweep_point(self, cell, v):
        """Full-swing test at VDDL v (the tran check's input edges): phase 40 us at the corner's VDDL (20 us
        above it), x10 per 100 mV below; a failing point is re-run with the phase x4 (up to 4 tries)
        before the failure counts."""
        for ph in sweep_phases(self.corner["vddl"], v):
            try:
                tmax = max(1e-9, ph / 20000)
                r = self.tran(cell, v, SLEW, T1, ph, min(ph / 8, max(5e-6, 50 * tmax)), tmax, f"sweep{ph:.0e}")
            except SimAbort:
                r = {"vddl": v, "ok": False, "abort": True, "fails": ["transient aborted"]}
            r["ph"] = ph
            if r["ok"]:
                return r
        return r

    def sweep(self, cell, start, stop, ex):
        """Lowest VDDL with full swing, 10 mV resolution, from `start` down to `stop`: 50 mV steps until the
        first failure, then 10 mV steps between the last pass and it (a monotonic pass/fail is assumed).
        Points run on the executor ex. Returns (lowest passing point, highest failing VDDL, every passing
        point)."""
        seen = []

        def batch(vs):
            futs = [ex.submit(self.sweep_point, cell, v) for v in vs]
            res = [f.result() for f in futs]
            seen.extend(r for r in res if r["ok"])
            return res
        coarse = [round(start - i * 0.05, 2) for i in range(int(round((start - stop) / 0.05)) + 1)]
        best, fail = None, None
        for i in range(0, len(coarse), self.jobs):
            for r in batch(coarse[i:i + self.jobs]):
                if r["ok"] and fail is None:
                    best = r
                elif fail is None:
                    fail = r["vddl"]
            if fail is not None:
                break
        if best is None or fail is None:
            return best, fail, seen
        fine = [round(best["vddl"] - 0.01 * k, 2) for k in range(1, 5)]
        fine = [v for v in fine if v > fail + 1e-6]
        for r in sorted(batch(fine), key=lambda r: -r["vddl"]):
            if not r["ok"]:
                return best, r["vddl"], seen
            best = r
        return best, fail, seen
