#!/usr/bin/env python3
"""Side-by-side comparison of the sky130_ulvls up-shifters with the kit's
sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4, in one bench; writes reports/compare_kit.md.

usage: python3 scripts/report_compare_kit.py        (JOBS=N: parallel ngspice runs, default 2, at most 4)

- our cells: Magic R+C extracted netlists build/<cell>/<cell>_rc.spice (brought up to date with make);
- kit cell: transistor netlist of sky130_fd_sc_hd.spice, copied under a new name with its internal net
  a_424_82# (left unconnected in the shipped .spice; the CDL/LEF show it is the second VGND rail) made a
  port, and a wrapper tying it to VGND;
- same bench for all: tt 25 C, VDDH 1.80 V, load 4 x sky130_fd_sc_hd__inv_1 inputs (own VDDH source, not
  counted), linear input ramp 0 <-> VDDL, options gear / reltol 1e-4 / abstol 1e-15 / gmin 1e-15;
- at VDDL = 0.30 V and at the lowest VDDL (10 mV steps from 0.90 V down) at which the kit cell converts;
- FO4 = mean rise/fall delay of the middle stage of an inv_1 chain, each stage loaded by 4 inv_1,
  supplied at that VDDL;
- minimum VDDL with full swing (X within 1 % of the rails, tpLH and tpHL measurable), 10 mV steps;
- iso cell: leakage with SLEEP = VPWR at VDDL 0.30 V, A = 0 and A = VDDL.
Outputs of the runs go to build/report/compare_kit/.
"""
import concurrent.futures as cf
import math
import os
import re
import subprocess
import sys
import threading
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "sim"))
import spice  # noqa: E402

ROOT = spice.ROOT
OUT = os.path.join(ROOT, "build", "report", "compare_kit")
REPORT = os.path.join(ROOT, "reports", "compare_kit.md")
LIB = "sky130_ulvls"
OURS = [f"{LIB}__lsbuf_wcm_1", f"{LIB}__lsbuf_rwcm_1", f"{LIB}__lsbuf_rwcm_iso_1"]
KIT = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
KITP = KIT + "_vgnd2"           # our copy with a_424_82# as a port
CELLS = OURS + [KIT]
SHORT = {OURS[0]: "lsbuf_wcm_1", OURS[1]: "lsbuf_rwcm_1", OURS[2]: "lsbuf_rwcm_iso_1", KIT: "kit isowell_4"}
CORNER = "tt_025C_1v80_lv0v30"
VLOW = 0.30
SLEW_LOW = 1e-6                  # input slew at VDDL 0.30 V (as scripts/checks/shifter_tran.py)
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15"
PAPER = {"rev": (1.03, 39, 160), "wil": (1.40, 588, 4650)}   # FO4, fJ, pW

_sem = None


class SimAbort(RuntimeError):
    """ngspice aborted the transient (timestep too small)."""


def pdk():
    p = os.environ.get("PDK_ROOT")
    if not p:
        sys.exit("error: PDK_ROOT is not set; point it at the directory holding sky130A (e.g. /opt/pdk)")
    if not os.path.isdir(os.path.join(p, "sky130A")):
        sys.exit(f"error: PDK_ROOT={p} holds no sky130A")
    return p


def kit_spice():
    return os.path.join(pdk(), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def eng(x, unit, digits=3):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "n/a"
    def num(v):
        return f"{float(f'{v:.{digits}g}'):g}" if abs(v) < 10 ** digits else f"{v:.0f}"
    for f, p in ((1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(x) / f < 999.5:
            return f"{num(x / f)} {p}{unit}"
    return f"{num(x)} {unit}"


# ------------------------------------------------------------------ netlists
def subckt_ports(path, name):
    for line in open(path):
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == name:
            return t[2:]
    sys.exit(f"error: no .subckt {name} in {path}")


def build_netlists():
    """Bring our R+C netlists up to date with make; write the patched kit netlist."""
    targets = [f"build/{c}/{c}_rc.spice" for c in OURS]
    p = subprocess.run(["make", "-s"] + targets, cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        sys.exit(f"error: make {' '.join(targets)} failed:\n{p.stdout}{p.stderr}")
    net = {c: os.path.join(ROOT, "build", c, f"{c}_rc.spice") for c in OURS}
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
    os.makedirs(OUT, exist_ok=True)
    kp = os.path.join(OUT, f"{KITP}.spice")
    with open(kp, "w") as fh:
        fh.write(f"* {KIT} from {kit_spice()}\n* renamed {KITP}; internal net a_424_82# (second VGND rail in\n"
                 "* the kit CDL/LEF, unconnected in the kit .spice) made a port; the wrapper ties it to VGND.\n")
        fh.write(body + "\n")
    net[KIT] = kp
    return net


def wrapper(cell, net, sleep="VGND"):
    """.subckt dut A X VDDL VPWR VGND around the cell (wells on their rails, SLEEP tied to `sleep`)."""
    if cell == KIT:
        inst = f"X0 A VDDL VGND VGND VPWR VPWR X VGND {KITP}"
    else:
        conn = {"A": "A", "SLEEP": sleep, "X": "X", "VDDL": "VDDL", "VPWR": "VPWR", "VGND": "VGND",
                "VPB": "VPWR", "VNB": "VGND"}
        inst = "X0 " + " ".join(conn[p] for p in subckt_ports(net, cell)) + f" {cell}"
    return f".subckt dut A X VDDL VPWR VGND\n{inst}\n.ends dut"


# ------------------------------------------------------------------ benches
HEAD = f"""* compare_kit bench (generated by scripts/report_compare_kit.py)
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include @KITSPICE@
.include @NETLIST@
{OPTIONS}
.temp @TEMP@
"""

TRAN = HEAD + """* Input A: linear ramp 0 <-> VDDL, 10-90 % slew @SLEW@ s; rises at T1, falls at T1+TH.
* Load on X: 4 x sky130_fd_sc_hd__inv_1 on their own VDDH source VLD (not counted).
@WRAPPER@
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
meas tran IHhi avg i(VH) from={t2-tw} to={t2-te}
meas tran ILhi avg i(VL) from={t2-tw} to={t2-te}
meas tran IHlo avg i(VH) from={tend-tw} to={tend-te}
meas tran ILlo avg i(VL) from={tend-tw} to={tend-te}
meas tran Xhi find v(x) at={t2-te}
meas tran Xlo find v(x) at={tend-te}
meas tran tplh trig v(a) val={@VDDL@/2} rise=1 targ v(x) val={@VDDH@/2} rise=1
meas tran tphl trig v(a) val={@VDDL@/2} fall=1 targ v(x) val={@VDDH@/2} fall=1
* energy window: @TE@ s from each input edge (<= the phase)
meas tran EHr integ pvh from=@T1@ to={@T1@+@TE@}
meas tran ELr integ pvl from=@T1@ to={@T1@+@TE@}
meas tran EHf integ pvh from={t2} to={t2+@TE@}
meas tran ELf integ pvl from={t2} to={t2+@TE@}
let EHrd = EHr - (-IHhi*@VDDH@)*@TE@
let EHfd = EHf - (-IHlo*@VDDH@)*@TE@
let ELrd = ELr - (-ILhi*@VDDL@)*@TE@
let ELfd = ELf - (-ILlo*@VDDL@)*@TE@
echo "RES tplh= $&tplh tphl= $&tphl Xhi= $&Xhi Xlo= $&Xlo"
echo "RES IHhi= $&IHhi ILhi= $&ILhi IHlo= $&IHlo ILlo= $&ILlo"
echo "RES EHr= $&EHrd ELr= $&ELrd EHf= $&EHfd ELf= $&ELfd"
.endc
.end
"""

SLEEP = HEAD + """* SLEEP = VPWR, A constant (0 / VDDL) from t = 0; each case on its own supplies; X loaded by 4 x inv_1.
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
let opih0 = -i(VH0)
let opil0 = -i(VL0)
let opih1 = -i(VH1)
let opil1 = -i(VL1)
let opx0 = v(x0)
let opx1 = v(x1)
echo "RES opIH0= $&opih0 opIL0= $&opil0 opIH1= $&opih1 opIL1= $&opil1 opX0= $&opx0 opX1= $&opx1"
tran 10n 40u 0 10n
meas tran IH0 avg i(VH0) from=35u to=39.9u
meas tran IL0 avg i(VL0) from=35u to=39.9u
meas tran IH1 avg i(VH1) from=35u to=39.9u
meas tran IL1 avg i(VL1) from=35u to=39.9u
meas tran X0 find v(x0) at=39.9u
meas tran X1 find v(x1) at=39.9u
echo "RES IH0= $&IH0 IL0= $&IL0 IH1= $&IH1 IL1= $&IL1 X0= $&X0 X1= $&X1"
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


def write_bench(name, text):
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, name)
    with open(path, "w") as fh:
        fh.write(text)
    return path


def run(bench, netlist, name, vddl, **keys):
    """spice.run under the process limit, in its own directory build/report/compare_kit/<name>/ (own
    .spiceinit); failed .meas are tolerated (value stays -1), other errors not."""
    out = os.path.join(OUT, name, name)
    c = dict(spice.corners()[CORNER])
    c["vddl"] = vddl
    keys.setdefault("KITSPICE", kit_spice())
    with _sem:
        try:
            spice.run(bench, c, netlist, out, **keys)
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


def fmt_t(x):
    return f"{x:.3g}"


def tran(cell, net, vddl, slew, t1, ph, tw, tmax, tag, te=None):
    r = run(BENCH["tran"], net[cell], f"{SHORT[cell].replace(' ', '_')}_{tag}_{vddl:.2f}",
            vddl, WRAPPER=WRAP[cell], SLEW=fmt_t(slew), T1=fmt_t(t1), TH=fmt_t(ph), TL=fmt_t(ph),
            TW=fmt_t(tw), TSTEP=fmt_t(tmax), TMAX=fmt_t(tmax), TE=fmt_t(te or ph))
    vh = spice.corners()[CORNER]["vddh"]
    r["vddl"] = vddl
    for k in ("ihhi", "ilhi", "ihlo", "illo"):
        r[k] = -r[k]
    r["ok"] = (r["tplh"] > 0 and r["tphl"] > 0 and r["xhi"] > 0.99 * vh and r["xlo"] < 0.01 * vh)
    r["slew"] = slew
    return r


def tran_retry(cell, net, vddl, slew, ph, tmax, te):
    """Main run at the kit's lowest VDDL; an aborted transient is re-run with the max step x2, x4."""
    for k in (1, 2, 4):
        try:
            r = tran(cell, net, vddl, slew, ph / 2, ph, ph / 4, tmax * k, "main", te)
            r["tmax"] = tmax * k
            return r
        except SimAbort:
            if k == 4:
                raise


def fo4(vddl, tag):
    # phase length: ~25 ns per stage at 0.9 V, ~100-300 us at 0.3 V; grown x5 until both edges are measured
    ph = 200e-9 if vddl >= 0.6 else (100e-6 if vddl >= 0.4 else 5e-3)
    slew = ph / 100
    for _ in range(4):
        r = run(BENCH["fo4"], BENCH["empty"], f"fo4_{tag}_{vddl:.2f}", vddl,
                SLEW=fmt_t(slew), T1=fmt_t(ph / 10), TH=fmt_t(ph), TSTOP=fmt_t(ph / 10 + 2 * ph), TSTEP=fmt_t(ph / 4000), TMAX=fmt_t(ph / 4000))
        if min(r["tphl"], r["tplh"], r["tf"], r["tr"]) > 0 and max(r["tf"], r["tr"]) < ph / 3:
            r["fo4"] = (r["tphl"] + r["tplh"]) / 2
            r["slew"] = (r["tf"] + r["tr"]) / 2
            return r
        ph *= 5
    raise RuntimeError(f"FO4 at VDDL {vddl} V not measurable")


def sweep_point(cell, net, v):
    """Full-swing test at VDDL v (slew 1 us); phase grown x4 (up to 4 tries) before a failure counts."""
    ph = max(40e-6, 40e-6 * 10 ** ((VLOW - v) / 0.10)) if v <= VLOW else 20e-6
    for _ in range(4):
        try:
            tmax = max(1e-9, ph / 20000)
            r = tran(cell, net, v, SLEW_LOW, 20e-6, ph, min(ph / 8, max(5e-6, 50 * tmax)), tmax, f"sweep{ph:.0e}")
        except SimAbort:
            r = {"vddl": v, "ok": False, "abort": True}
        r["ph"] = ph
        if r["ok"]:
            return r
        ph *= 4
    return r


def sweep(cell, net, start, stop, ex):
    """Lowest VDDL with full swing, 10 mV resolution, from `start` down to `stop`: 50 mV steps until the
    first failure, then 10 mV steps between the last pass and it (a monotonic pass/fail is assumed).
    Returns (lowest passing point, highest failing VDDL, every passing point)."""
    seen = []

    def batch(vs):
        futs = [ex.submit(sweep_point, cell, net, v) for v in vs]
        res = [f.result() for f in futs]
        seen.extend(r for r in res if r["ok"])
        return res
    coarse = [round(start - i * 0.05, 2) for i in range(int(round((start - stop) / 0.05)) + 1)]
    best, fail = None, None
    for i in range(0, len(coarse), _jobs):
        for r in batch(coarse[i:i + _jobs]):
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


# ------------------------------------------------------------------ main
def main():
    global _sem, _jobs, BENCH, WRAP
    t0 = time.time()
    pdk()
    jobs = int(os.environ.get("JOBS", "2"))
    if jobs < 1:
        sys.exit("error: JOBS must be >= 1")
    if jobs > 4:
        print(f"JOBS={jobs} capped at 4 ngspice processes (shared machine)")
        jobs = 4
    _jobs = jobs
    _sem = threading.Semaphore(jobs)
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    net = build_netlists()
    WRAP = {c: wrapper(c, net[c]) for c in CELLS}
    BENCH = {"tran": write_bench("tran.spice", TRAN), "sleep": write_bench("sleep.spice", SLEEP),
             "fo4": write_bench("fo4.spice", FO4), "empty": write_bench("empty.spice", "* nothing\n")}
    iso = OURS[2]
    sleep_wrap = wrapper(iso, net[iso], sleep="VPWR")
    vh = spice.corners()[CORNER]["vddh"]

    with cf.ThreadPoolExecutor(max_workers=32) as ex:
        # phase 1: everything at 0.30 V, the kit min sweep and our min sweeps
        # phase 40 us, or a cell's own settling phase (lsbuf_wcm_1: node A settles on leakage currents)
        ph_low = {c: spice.phases(c)["tt"] for c in CELLS}
        low = {c: ex.submit(tran, c, net, VLOW, SLEW_LOW, 20e-6, ph_low[c], 5e-6, 1e-9, "main") for c in CELLS}
        f_fo4_low = ex.submit(fo4, VLOW, "low")
        f_sleep = ex.submit(run, BENCH["sleep"], net[iso], "iso_sleep1_0.30", VLOW,
                            WRAPPER=sleep_wrap)
        f_kmin = ex.submit(sweep, KIT, net, 0.90, 0.30, ex)
        f_min = {c: ex.submit(sweep, c, net, VLOW, 0.05, ex) for c in OURS}
        kbest, kfail, kpts = f_kmin.result()
        if kbest is None:
            sys.exit("error: the kit cell does not convert at VDDL 0.90 V in this bench")
        vk = kbest["vddl"]
        # phase 2: FO4 and all cells at the kit's lowest converting VDDL, input slew = FO4 slew there
        fo4_hi = fo4(vk, "kitmin")
        slew_hi = float(f"{fo4_hi['slew']:.2g}")
        # our cells: phases as at 0.30 V (settled leakage), max step slew/50 (at least the default phase/1e5,
        # also for a cell with a longer phase), energy window 1 us after each edge
        # (the static A=1 current of the rwcm cells at this VDDL, uW, would swamp a whole-phase integral);
        # kit: phase >= 4 x its delay there (ms), max step phase/1e5, energy over the whole phase
        ph_hi = {c: ph_low[c] for c in OURS}
        ph_hi[KIT] = float(f"{max(40e-6, 4 * max(kbest['tplh'], kbest['tphl'])):.2g}")
        te_hi = {c: 1e-6 for c in OURS}
        te_hi[KIT] = ph_hi[KIT]
        tm_hi = {c: max(min(1e-9, slew_hi / 50), spice.PHASE["tt"] / 1e5) for c in OURS}
        tm_hi[KIT] = max(min(1e-9, slew_hi / 50), ph_hi[KIT] / 1e5)
        hi = {c: ex.submit(tran_retry, c, net, vk, slew_hi, ph_hi[c], tm_hi[c], te_hi[c]) for c in CELLS}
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
    w(f"Bench: ngspice, tt models, 25 C, VDDH {vh:.2f} V; X loaded by 4 x sky130_fd_sc_hd__inv_1 inputs (own VDDH "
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
    for vddl, res, f4, slew, ph, tm in ((VLOW, low, fo4_low["fo4"], SLEW_LOW, ph_low, 1e-9),
                                        (vk, hi, fo4_hi["fo4"], slew_hi, ph_hi, None)):
        phs = ", ".join(f"{SHORT[c]} {eng(ph[c], 's')}" for c in OURS if ph[c] != spice.PHASE["tt"])
        phs = f" ({phs}: settles on leakage currents)" if phs else ""
        if vddl == VLOW:
            w(f"## VDDL = 0.30 V: input slew {eng(slew, 's')} (10-90 %, as the tran check), phases {eng(spice.PHASE['tt'], 's')}{phs}, "
              f"max step {eng(tm, 's')}, energy window = whole phase")
        else:
            w(f"## VDDL = {vk:.2f} V (lowest VDDL at which the kit cell converts): input slew {eng(slew, 's')} "
              f"(10-90 %, = inv_1 FO4 stage slew there); phases / max step / energy window: ours "
              f"{eng(spice.PHASE['tt'], 's')}{phs} / {eng(hi[OURS[0]]['tmax'], 's')} / 1 us after each edge, kit "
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
    w("## Area and minimum VDDL (tt 25 C, same bench, input slew 1 us, 10 mV steps)")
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
      "0.90 V down, ours from 0.30 V down, in 50 mV steps to the first failure, then 10 mV steps in that "
      "interval; phase 40 us at 0.30 V (20 us above), x10 per 100 mV below 0.30 V, a failing point is re-run "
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
    return (f"Where we stand: at VDDL 0.30 V with a 1 us input slew, lsbuf_rwcm_1 converts in {d:.2g} FO4 (paper "
            f"{rev[0]}; the sky130 inv_1 FO4 there is {eng(f4, 's')}), with {e / rev[1]:.2g}x "
            f"the paper's energy ({e:.3g} vs {rev[1]} fJ) and {lk / rev[2]:.2g}x its worst-state leakage "
            f"({lk:.3g} vs {rev[2]} pW); lsbuf_wcm_1 is at {dw:.2g} FO4, {ew:.3g} fJ, {lw:.3g} pW (paper Wilson "
            f"{wil[0]} FO4, {wil[1]} fJ, {wil[2]} pW); the kit cell "
            f"{'converts' if low[KIT]['ok'] else 'does not convert'} at 0.30 V and needs VDDL >= {vk:.2f} V "
            f"(with ms delays at that edge).")


def lef_areas():
    out = {}
    text = open(os.path.join(ROOT, "lef", f"{LIB}.lef")).read()
    for c in OURS:
        m = re.search(rf"MACRO {c}\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
        if not m:
            sys.exit(f"error: no SIZE for {c} in lef/{LIB}.lef")
        out[c] = (float(m.group(1)), float(m.group(2)))
    kl = os.path.join(pdk(), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    m = re.search(rf"MACRO {KIT}\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", open(kl).read(), re.S)
    if not m:
        sys.exit(f"error: no SIZE for {KIT} in {kl}")
    out[KIT] = (float(m.group(1)), float(m.group(2)))
    return out


_jobs = 2
BENCH = {}
WRAP = {}

if __name__ == "__main__":
    main()
