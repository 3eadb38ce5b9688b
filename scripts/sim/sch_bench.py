#!/usr/bin/env python3
"""Schematic-level design bench of a sky130_ulvls up-shifter (design exploration;
the sign-off checks run on the extracted netlists in make test).

usage: scripts/sim/sch_bench.py <cell> [quick]     (JOBS=N ngspice processes, default 2, at most 4)
  quick = skip the minimum-VDDL sweep. Output goes to build/<cell>/sim/.

Netlists the cell's .sch with scripts/sim/xschem_netlist.sh (LVS flavour to
check the pin list; simulation flavour, which adds the ad/as/pd/ps junction
geometry, for the benches) and runs the cell's bench cells/<cell>/<cell>_tb.spice
through scripts/checks/shifter_tran.py's measure, max step 1 ns, at every
corner of run "tran" in spec/sky130_ulvls.yaml, on the good cell and on two
feedback-cut mutants: the feedback device's gate tied to VGND / VPWR instead of
its driver (substitutions FB_FROM -> FB_TO_VGND / FB_TO_VPWR, a regular
expression per netlist line, in cells/<cell>/<cell>_sch_bench.conf). Each run
is judged by the rows of check "sch_bench" in the spec and the rows of check
"vmin" on tpLH/tpHL (both edges measurable), through spec.gate.
Also: the FO4 reference (hd inv_1 FO4 stage at each corner's VDDL, the bench of
scripts/sim/kitbench.py); without quick, a VDDL sweep at the corner of run
"vmin" from its VDDL down to SWEEP_STOP in 10 mV steps (SWEEP_PHASE phases, max
step SWEEP_TMAX), each point judged by the rows of check "vmin" and the
full-swing, glitch and drop rows of check "sch_bench"; it stops at the first
failing point.
Exit 1 if the good cell breaks a bound or a mutant breaks none but drop (a drop
alone does not count as catching it); exit 2 on a bad call.
"""
import concurrent.futures as cf
import os
import re
import shlex
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "checks"))
import kitbench  # noqa: E402
import shifter_tran  # noqa: E402

spice = shifter_tran.spice
spec = spice.spec
ROOT = spice.ROOT
# the pin order the bench template instantiates the cell with (XDUT a x vl vh 0 vh 0)
PINS = ["A", "X", "VDDL", "VPWR", "VGND", "VPB", "VNB"]
# X levels the bench prints in V; the spec's rows hold them relative to VDDH
GLITCH = ("xmax0", "xmaxlo", "xminhi")
TMAX = "1n"                # max step of the corner runs: energies need <= 1 ns
SWEEP_STOP = 0.15          # V: bottom of the minimum-VDDL sweep
SWEEP_PHASE = 400e-6       # s: delays grow about x10 per 100 mV below the corner's VDDL
SWEEP_TMAX = "10n"         # levels and us-scale delays only are read there
CONF_KEYS = ("FB_FROM", "FB_TO_VGND", "FB_TO_VPWR")


def usage_error(msg):
    print(f"sch_bench: {msg}", file=sys.stderr)
    sys.exit(2)


def conf_path(cell):
    return os.path.join(ROOT, "cells", cell, f"{cell}_sch_bench.conf")


def read_conf(cell):
    """FB_FROM / FB_TO_VGND / FB_TO_VPWR of the cell's conf (KEY='value' lines, # comments)."""
    path = conf_path(cell)
    if not os.path.isfile(path):
        known = sorted(c for c in os.listdir(os.path.join(ROOT, "cells")) if os.path.isfile(conf_path(c)))
        usage_error(f"unknown cell '{cell}'; cells with a bench: {' '.join(known)}")
    vals = {}
    for line in open(path):
        for tok in shlex.split(line, comments=True):
            k, sep, v = tok.partition("=")
            if sep:
                vals[k] = v
    missing = [k for k in CONF_KEYS if k not in vals]
    if missing:
        usage_error(f"{os.path.relpath(path, ROOT)} sets no {' '.join(missing)}")
    return vals


def netlist(cell, out, flavour):
    """The cell's xschem netlist of that flavour (scripts/sim/xschem_netlist.sh)."""
    sch = os.path.join(ROOT, "cells", cell, f"{cell}.sch")
    p = subprocess.run([os.path.join(HERE, "xschem_netlist.sh"), sch, out, flavour], capture_output=True, text=True)
    if p.returncode != 0:
        print(f"FAIL: xschem netlist ({flavour}): {p.stdout}{p.stderr}".rstrip())
        print("RESULT: FAIL")
        sys.exit(1)
    return os.path.join(out, f"{cell}.spice")


def measure(cell, corner, net, out, tmax, phase, **kw):
    """shifter_tran.measure (kw: vddl=, another VDDL than the corner's, for the sweep), with the glitch
    levels relative to VDDH as xhi/xlo there."""
    m = shifter_tran.measure(cell, corner, net, out, tmax=tmax, phase=phase, **kw)
    vh = spec.corner(corner)["vddh"]
    for k in GLITCH:
        if k in m:
            m[k] /= vh
    return m


def unique(rows):
    out = []
    for r in rows:
        if r not in out:
            out.append(r)
    return out


def bench_rows(cell):
    """Rows of check "sch_bench" (both edges measurable among them)."""
    return spec.limits("sch_bench", cell)


def sweep_rows(cell):
    """Rows of check "vmin" and the full-swing, glitch and drop rows of check "sch_bench"."""
    return unique(spec.limits("vmin", cell)
                  + [r for r in spec.limits("sch_bench", cell) if r["kind"] in ("swing", "drop")])


def broken(rows, m, corner):
    """Names of the metrics whose rows m breaks at corner (the table's last column)."""
    return " ".join(unique(r["metric"] for r in rows if shifter_tran.violations(m, corner, [r])))


def val(m, k, scale=1.0, fmt=".4g"):
    return format(m[k] * scale, fmt) if k in m else "n/a"


def table_row(label, m, vh, viol):
    e = {f"e_{s}": (m[f"e{s}r"] + m[f"e{s}f"]) / 2 for s in "hl" if f"e{s}r" in m and f"e{s}f" in m}
    m = dict(m, **e)
    return (f"{label:<32} {val(m, 'tplh', 1e6, '8.3f'):>8}u {val(m, 'tphl', 1e6, '8.3f'):>8}u "
            f"{val(m, 'xhi', vh, '8.4f'):>8} {val(m, 'xlo', vh, '8.4f'):>8} {val(m, 'nahi', 1, '8.4f'):>8} "
            f"{val(m, 'drop', 1e3, '7.1f'):>7} {val(m, 'nbhi', 1, '10.4f'):>10} {val(m, 'ihhi', 1, '9.3g'):>9}A "
            f"{val(m, 'ihlo', 1, '9.3g'):>9}A {val(m, 'ilhi', 1, '9.3g'):>9}A {val(m, 'e_h', 1e15, '8.1f'):>8} "
            f"{val(m, 'e_l', 1e15, '8.2f'):>8} {val(m, 'etr', 1e15, '8.1f'):>8}  {viol or 'none'}")


def main():
    args = sys.argv[1:]
    if not 1 <= len(args) <= 2 or (len(args) == 2 and args[1] != "quick"):
        usage_error("usage: sch_bench.py <cell> [quick]")
    cell, quick = args[0], len(args) == 2
    fb = read_conf(cell)
    spice.pdk_root()
    jobs = kitbench.jobs()
    out = os.path.join(ROOT, "build", cell, "sim")
    fail = False

    lvs = netlist(cell, os.path.join(out, "net_lvs"), "lvs")
    net = netlist(cell, os.path.join(out, "net_sim"), "sim")
    pins = spice.subckt_ports(lvs, cell, "sch_bench")
    if pins != PINS:
        print(f"FAIL pin list: .subckt {cell} {' '.join(pins)} (expected {' '.join(PINS)})")
        fail = True
    print("netlist (LVS flavour):")
    for line in open(lvs):
        if re.match(r"(X|\.subckt)", line):
            print("  " + line.rstrip("\n"))

    text = open(net).read()
    nets = {"good": net}
    for tag in ("vgnd", "vpwr"):
        to = fb[f"FB_TO_{tag.upper()}"]
        mut, n = re.subn(fb["FB_FROM"], lambda _: to, text, flags=re.M)
        if n == 0:
            print(f"FAIL: mutant {tag} not created (no line of {net} matches FB_FROM '{fb['FB_FROM']}')")
            fail = True
            continue
        nets[f"mut_{tag}"] = os.path.join(out, "net_sim", f"mut_{tag}.spice")
        with open(nets[f"mut_{tag}"], "w") as fh:
            fh.write(mut)

    corners = spec.corners("tran")
    phase = spice.phases(cell)
    rows = bench_rows(cell)
    vcorner = next(iter(spec.corners("vmin")))
    vc = spec.corner(vcorner)
    steps = int(round((vc["vddl"] - SWEEP_STOP) / 0.01))
    sweep_v = [round(vc["vddl"] - 0.01 * i, 2) for i in range(steps + 1)] if not quick else []
    runs = os.path.join(out, "runs")
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {(name, corner): ex.submit(measure, cell, corner, p, os.path.join(runs, f"{name}_{corner}"),
                                          TMAX, phase)
                for name, p in nets.items() for corner in corners}
        fo4 = {corner: ex.submit(kitbench.Bench(os.path.join(out, "fo4"), corner, jobs, {}).fo4,
                                 c["vddl"], c["process"])
               for corner, c in corners.items()}
        sweep = {v: ex.submit(measure, cell, vcorner, net, os.path.join(runs, f"vmin_{v:.2f}"), SWEEP_TMAX,
                              {vc["model"]: SWEEP_PHASE}, vddl=v) for v in sweep_v}

        print(f"\n{'run':<32} {'tpLH':>9} {'tpHL':>9} {'Xhi':>8} {'Xlo':>8} {'NAhi':>8} {'drop_mV':>7} {'NBhi':>10} "
              f"{'IVDDH_A1':>10} {'IVDDH_A0':>10} {'IVDDL_A1':>10} {'E_H_fJ':>8} {'E_L_fJ':>8} {'Etr_fJ':>8}  violations")
        res = {}
        notes = []
        for (name, corner), f in futs.items():
            label = f"{name} {corner}"
            try:
                m = res[(name, corner)] = f.result()
            except RuntimeError as e:      # a run that cannot even simulate
                print(f"{label:<32} simulation error: {e}")
                fail = True
                continue
            vh = corners[corner]["vddh"]
            print(table_row(label, m, vh, broken(rows, m, corner)))
            bad = shifter_tran.violations(m, corner, rows)
            if name == "good" and bad:
                notes.append(f"FAIL: good cell violates ({corner}): {'; '.join(bad)}")
                fail = True
            elif name != "good" and not shifter_tran.violations(m, corner, [r for r in rows if r["metric"] != "drop"]):
                notes.append(f"FAIL: mutant {name} ({corner}) not detected (drop alone does not count)")
                fail = True
        for n in notes:
            print(n)
        print("settled low state (A=0):")
        for corner in corners:
            m = res.get(("good", corner), {})
            print(f"  good {corner} NAlo={val(m, 'nalo')} NBlo={val(m, 'nblo')} IVDDL_A0={val(m, 'illo')} A")
        print("FO4 reference (hd inv_1 stage loaded by 4 inv_1, at VDDL; mean of tpHL/tpLH, stage slew):")
        for corner, f in fo4.items():
            r = f.result()
            print(f"  {corner} VDDL {corners[corner]['vddl']:.2f} V: FO4 {r['fo4']:.4g} s (tpHL {r['tphl']:.4g} s, "
                  f"tpLH {r['tplh']:.4g} s), stage slew {r['slew']:.4g} s")

        if not quick:
            srows = sweep_rows(cell)
            vmin = None
            for v, f in sweep.items():
                try:
                    m = f.result()
                except RuntimeError as e:  # a point that cannot even simulate ends the sweep
                    m = {}
                    print(f"  VDDL={v:.2f} simulation error: {e}")
                bad = shifter_tran.violations(m, vcorner, srows)
                print(f"  VDDL={v:.2f} tpLH={val(m, 'tplh')} tpHL={val(m, 'tphl')} Xhi={val(m, 'xhi', vc['vddh'])} "
                      f"Xlo={val(m, 'xlo', vc['vddh'])} NAhi={val(m, 'nahi')} {'; '.join(bad) or 'ok'}")
                if bad:
                    for g in sweep.values():
                        g.cancel()
                    break
                vmin = v
            print(f"minimum VDDL ({vcorner}, full swing + no drop + no glitch, "
                  f"{SWEEP_PHASE * 1e6:g} us phases): {'none' if vmin is None else f'{vmin:.2f} V'}")
    print("RESULT: PASS" if not fail else "RESULT: FAIL")
    sys.exit(1 if fail else 0)


if __name__ == "__main__":
    main()
