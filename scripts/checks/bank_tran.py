#!/usr/bin/env python3
"""ngspice on the extracted bank8 tile: every bit converts with full swing.

Four phases of 12 us; in phase k bit b's input is bit k of its code CODE[b]
(all codes different and non-constant, so a swapped, shorted or stuck bit
fails). Each X is read 0.5 us before the end of every phase; pass = every
reading, relative to VDDH, through the spec gate of check bank_tran (metric
xhi where the expected rail is VDDH, xlo where it is VGND). Also prints the
first tpLH and tpHL of every bit (50 %-50 %, input slew 1 us 10-90 %, load
4 x inv_1).

usage: bank_tran.py <cell> <rc-netlist> <workdir> [corner]
  corner: one of the spec's run bank_tran (default: each of them in turn)
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts", "sim"))
import spice  # noqa: E402
spec = spice.spec

PHASE = 12e-6
NPH = 4
TR = 1.25e-6          # ramp for a 1 us 10-90 % slew
CODE = {0: 0b0010, 1: 0b0101, 2: 0b0110, 3: 0b1001, 4: 0b0100, 5: 0b1011, 6: 0b1010, 7: 0b1101}   # bit k = input in phase k; every code has a rise and a fall
BENCH = os.path.join(ROOT, "cells", "sky130_ulvls__bank8", "sky130_ulvls__bank8_tran.spice")


def swing_rows(cname):
    """{metric: rows} of the full-swing gate: xhi and xlo of check bank_tran at the corner."""
    rows = {m: [r for r in spec.limits("bank_tran", corner=cname) if r["metric"] == m] for m in ("xhi", "xlo")}
    missing = [m for m, r in rows.items() if not r]
    if missing:
        sys.exit(f"TRAN FAIL the spec holds no bank_tran row for {' '.join(missing)} at {cname}")
    return rows


def run(cell, net, work, cname):
    """One corner; returns the number of bad readings (ngspice failure: exit)."""
    c = spec.corner(cname)
    vh, vl = c["vddh"], c["vddl"]
    rows = swing_rows(cname)
    text = open(net).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+(.*)$", text, re.M | re.I)
    if not m:
        sys.exit(f"TRAN {cell} FAIL no .subckt {cell} in {net}")
    ports = m.group(1).split()
    bits = sorted(int(p[2:-1]) for p in ports if re.fullmatch(r"A\[\d+\]", p))
    nodes, inputs, loads, meas = [], [], [], []
    for p in ports:
        q = re.fullmatch(r"([AX])\[(\d+)\]", p)
        if q:
            nodes.append(f"{q[1].lower()}{q[2]}")
        elif p in ("VDDL", "VPWR", "VGND", "SLEEP"):
            nodes.append({"VDDL": "vl", "VPWR": "vh", "VGND": "0", "SLEEP": "0"}[p])
        else:
            sys.exit(f"TRAN {cell} FAIL unexpected port {p}")
    for b in bits:
        code = CODE[b % 8] if len(bits) <= 8 else sys.exit("TRAN: bench written for 8 bits")
        lv = [vl if (code >> k) & 1 else 0.0 for k in range(NPH)]
        pwl = [f"0 {lv[0]}"]
        for k in range(1, NPH):
            t = k * PHASE
            pwl.append(f"{t:.4g} {lv[k-1]} {t + TR:.4g} {lv[k]}")
        inputs.append(f"VA{b} a{b} 0 PWL({' '.join(pwl)})")
        for k in range(4):
            loads.append(f"XL{b}_{k} x{b} 0 0 vld vld y{b}_{k} sky130_fd_sc_hd__inv_1")
        for k in range(NPH):
            t = f"{(k + 1) * PHASE - 0.5e-6:.4g}"
            meas.append(f"meas tran x{b}_p{k} find v(x{b}) at={t}")
            meas.append(f'echo "RES x{b}_p{k} $&x{b}_p{k}"')
        meas.append(f"meas tran lh_{b} trig v(a{b}) val={vl/2} rise=1 targ v(x{b}) val={vh/2} rise=1")
        meas.append(f"meas tran hl_{b} trig v(a{b}) val={vl/2} fall=1 targ v(x{b}) val={vh/2} fall=1")
        meas.append(f'echo "RES lh_{b} $&lh_{b}"')
        meas.append(f'echo "RES hl_{b} $&hl_{b}"')
    out = os.path.join(work, f"{cell}_tran_{cname}")
    spice.run(BENCH, cname, net, out, strict=False, VH=vh, VL=vl, CELL=cell, PORTS=" ".join(nodes),
              INPUTS="\n".join(inputs), LOADS="\n".join(loads), MEAS="\n".join(meas))
    log = open(out + ".log").read()
    res = dict(re.findall(r"^RES (\S+) (\S+)", log, re.M))
    bad = 0
    need = ", ".join(f"{m} {r['op']} {r['value']:g}" for m in rows for r in rows[m])
    print(f"TRAN {cell} {cname}: VDDH {vh} V, VDDL {vl} V, readings / VDDH: {need}")
    lh, hl = [], []
    for b in bits:
        line = []
        for k in range(NPH):
            hi = bool((CODE[b] >> k) & 1)
            try:
                v = float(res[f"x{b}_p{k}"])
            except (KeyError, ValueError):
                line.append(f"p{k}=missing"); bad += 1; continue
            gates = [spec.gate(r, v / vh) for r in rows["xhi" if hi else "xlo"]]
            ok = all(g[0] for g in gates)
            bad += not ok
            line.append(f"p{k}={'H' if hi else 'L'}:{v:.4f}"
                        + ("" if ok else "(FAIL " + "; ".join(t for g, t in gates if not g) + ")"))
        try:
            d = (float(res[f"lh_{b}"]), float(res[f"hl_{b}"]))
            lh.append(d[0]); hl.append(d[1])
            dl = f"tpLH {d[0]*1e6:.3f} us  tpHL {d[1]*1e6:.3f} us"
        except (KeyError, ValueError):
            dl = "delay missing"; bad += 1
        print(f"  X[{b}] {' '.join(line)}  {dl}")
    if lh and hl:
        print(f"  tpLH {min(lh)*1e6:.3f}..{max(lh)*1e6:.3f} us, tpHL {min(hl)*1e6:.3f}..{max(hl)*1e6:.3f} us")
    if not res:
        print(f"TRAN {cell} FAIL no readings (log {out}.log)"); sys.exit(1)
    print(f"TRAN {cell} {cname} {'FAIL' if bad else 'pass'} ({len(bits)} bits, {bad} bad readings)")
    return bad


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    cell, net, work = sys.argv[1:4]
    spice.pdk_root()
    run_corners = list(spec.corners("bank_tran"))
    if len(sys.argv) == 5 and sys.argv[4] not in run_corners:
        sys.exit(f"TRAN FAIL corner {sys.argv[4]} is not in the spec's run bank_tran: {' '.join(run_corners)}")
    bad = sum(run(cell, net, work, cn) for cn in (sys.argv[4:] or run_corners))
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
