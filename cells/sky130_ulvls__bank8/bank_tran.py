#!/usr/bin/env python3
"""ngspice on the extracted bank8 tile: every bit converts with full swing.

Four phases of 12 us; in phase k bit b's input is bit k of its code CODE[b]
(all codes different and non-constant, so a swapped, shorted or stuck bit
fails). Each X is read 0.5 us before the end of every phase; pass = every
reading within 1 % of VDDH of the expected rail (high >= 0.99 VDDH, low <=
0.01 VDDH). Also prints the first tpLH and tpHL of every bit (50 %-50 %,
input slew 1 us 10-90 %, load 4 x inv_1).

usage: bank_tran.py <cell> <rc-netlist> <workdir> [corner]   (default tt)
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts", "sim"))
import spice  # noqa: E402

PHASE = 12e-6
NPH = 4
TR = 1.25e-6          # ramp for a 1 us 10-90 % slew
CODE = {0: 0b0010, 1: 0b0101, 2: 0b0110, 3: 0b1001, 4: 0b0100, 5: 0b1011, 6: 0b1010, 7: 0b1101}   # bit k = input in phase k; every code has a rise and a fall
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))


def corners():
    txt = open(os.path.join(ROOT, "tech", "tech.tcl")).read()
    return {m[0]: (m[1], float(m[3]), float(m[4]))
            for m in re.findall(r"\{(\S+) (\S+) (\S+) (\S+) (\S+)\}", txt.split("set CORNERS", 1)[1])}


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    cell, net, work = sys.argv[1:4]
    cname = sys.argv[4] if len(sys.argv) > 4 else "tt_025C_1v80_lv0v30"
    pdk = os.environ.get("PDK_ROOT") or sys.exit("PDK_ROOT is not set (path holding sky130A)")
    model, vh, vl = corners()[cname]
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
    tpl = open(os.path.join(HERE, "sky130_ulvls__bank8_tran.spice")).read()
    deck = (tpl.replace("@PDK_ROOT@", pdk).replace("@CORNER@", model).replace("@VH@", str(vh))
            .replace("@VL@", str(vl)).replace("@NETLIST@", os.path.abspath(net)).replace("@CELL@", cell)
            .replace("@PORTS@", " ".join(nodes)).replace("@INPUTS@", "\n".join(inputs))
            .replace("@LOADS@", "\n".join(loads)).replace("@MEAS@", "\n".join(meas)))
    os.makedirs(work, exist_ok=True)
    tb = os.path.join(work, f"{cell}_tran_{cname}.spice")
    open(tb, "w").write(deck)
    spice.write_spiceinit(work, pdk)
    p = subprocess.run(["ngspice", "-b", os.path.basename(tb)], cwd=work, capture_output=True, text=True)
    open(tb[:-6] + ".log", "w").write(p.stdout + p.stderr)
    res = dict(re.findall(r"^RES (\S+) (\S+)", p.stdout, re.M))
    bad = 0
    print(f"TRAN {cell} {cname}: VDDH {vh} V, VDDL {vl} V, high >= {0.99*vh:.4f} V, low <= {0.01*vh:.4f} V")
    lh, hl = [], []
    for b in bits:
        line = []
        for k in range(NPH):
            hi = bool((CODE[b] >> k) & 1)
            try:
                v = float(res[f"x{b}_p{k}"])
            except (KeyError, ValueError):
                line.append(f"p{k}=missing"); bad += 1; continue
            ok = v >= 0.99 * vh if hi else v <= 0.01 * vh
            bad += not ok
            line.append(f"p{k}={'H' if hi else 'L'}:{v:.4f}{'' if ok else '(FAIL)'}")
        try:
            d = (float(res[f"lh_{b}"]), float(res[f"hl_{b}"]))
            lh.append(d[0]); hl.append(d[1])
            dl = f"tpLH {d[0]*1e6:.3f} us  tpHL {d[1]*1e6:.3f} us"
        except (KeyError, ValueError):
            dl = "delay missing"; bad += 1
        print(f"  X[{b}] {' '.join(line)}  {dl}")
    if lh and hl:
        print(f"  tpLH {min(lh)*1e6:.3f}..{max(lh)*1e6:.3f} us, tpHL {min(hl)*1e6:.3f}..{max(hl)*1e6:.3f} us")
    if p.returncode != 0 or not res:
        print(f"TRAN {cell} FAIL ngspice rc {p.returncode} (log {tb[:-6]}.log)"); sys.exit(1)
    print(f"TRAN {cell} {'FAIL' if bad else 'pass'} ({len(bits)} bits, {bad} bad readings)")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
