#!/usr/bin/env python3
"""The extracted netlist of a logic cell matches its Verilog model.

Inputs step through a sequence that visits every input combination and
gives every input both edges in every state of the others (Gray cycle, both ways); each vector is held
for a phase and X is sampled at its end, on the Magic R+C netlist at every
corner. The same sequence runs through the Verilog model
(verilog/sky130_ulvls.v, Icarus); every sample must agree (analog X > 90 %
VDDH = 1, < 10 % = 0, otherwise a failure; levels: check logic in the spec). Input A swings to VDDL, other
inputs (SLEEP) to VDDH.
usage: logic_vs_verilog.py <cell> <rc.spice> <schematic.spice> <outdir>
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sim"))
import spice  # noqa: E402

PHASE = spice.PHASE
EDGE = 10e-9


def pins(sch, cell):
    for line in open(sch):
        if line.startswith("*.PININFO"):
            return [tuple(p.split(":")) for p in line.split()[1:]]
    sys.exit(f"LOGIC {cell} FAIL no *.PININFO in {sch}")


def sequence(n):
    # the Gray cycle forwards and backwards: every input toggles both ways
    # in every state of the others
    gray = [i ^ (i >> 1) for i in range(2 ** n)]
    walk = gray + [0] + gray[:0:-1] + [0]
    return [[(v >> k) & 1 for k in range(n)] for v in walk]


def verilog_expect(cell, ins, outs, seq, outdir):
    tb = os.path.join(outdir, "tb.v")
    decl = "\n".join(f"  reg {p} = 0;" for p in ins) + "\n" + "\n".join(f"  wire {p};" for p in outs)
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    steps = "\n".join("    " + " ".join(f"{p} = {v};" for p, v in zip(ins, vec)) +
                      f' #1 $display("V {" ".join("%b" for _ in outs)}", {", ".join(outs)});'
                      for vec in seq)
    open(tb, "w").write(f"module tb;\n{decl}\n  {cell} dut ({conn});\n  initial begin\n{steps}\n"
                        "    $finish;\n  end\nendmodule\n")
    model = os.path.join(spice.ROOT, "verilog", "sky130_ulvls.v")
    exe = os.path.join(outdir, "tb.vvp")
    subprocess.run(["iverilog", "-o", exe, model, tb], check=True)
    out = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True, check=True).stdout
    return [l.split()[1:] for l in out.splitlines() if l.startswith("V ")]


def main():
    cell, rc, sch, outdir = sys.argv[1:5]
    os.makedirs(outdir, exist_ok=True)
    pp = pins(sch, cell)
    ins = [p for p, d in pp if d == "I"]
    outs = [p for p, d in pp if d == "O"]
    order = [p for p, _ in pp]
    seq = sequence(len(ins))
    expect = verilog_expect(cell, ins, outs, seq, outdir)
    fail = False
    for corner, c in spice.corners("tran").items():
        ph = PHASE[c["model"]]
        lines = [f".lib @MODELS@ @CORNER@",
                 ".include @NETLIST@", ".option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15",
                 ".temp @TEMP@", "VPWR vpwr 0 @VDDH@", "VDDL vddl 0 @VDDL@"]
        for p in ins:
            hi = "@VDDL@" if p == "A" else "@VDDH@"
            pts = []
            for i, vec in enumerate(seq):
                v = hi if vec[ins.index(p)] else "0"
                pts += [f"{i * ph + EDGE:.9g}", v, f"{(i + 1) * ph:.9g}", v]
            lines.append(f"V{p} n_{p} 0 PWL(0 0 {' '.join(pts)})")
        net = {"VDDL": "vddl", "VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
        lines.append("X1 " + " ".join(net.get(p, f"n_{p}") for p in order) + f" {cell}")
        for o in outs:
            lines += [f"C{o} n_{o} 0 10f"]
        lines += [".control", f"tran 10n {len(seq) * ph:.9g} 0 50n"]
        for i in range(len(seq)):
            for o in outs:
                lines.append(f"meas tran s{i}_{o} find v(n_{o}) at={(i + 1) * ph - 1e-7:.9g}")
        lines += [".endc", ".end"]
        tpl = os.path.join(outdir, f"logic_{corner}.tpl")
        open(tpl, "w").write(f"* {cell}: logic sequence vs Verilog\n" + "\n".join(lines) + "\n")
        res = spice.run(tpl, corner, rc, os.path.join(outdir, f"logic_{corner}"))
        bad = []
        # logic levels (spec, check logic): 1 above x_high, 0 below x_low (V/VDDH), otherwise x
        lv = {r["metric"]: r for r in spice.spec.limits("logic", cell, corner)}
        for i, vec in enumerate(seq):
            for k, o in enumerate(outs):
                v = res.get(f"s{i}_{o}".lower())
                rel = None if v is None else v / c["vddh"]
                got = ("1" if spice.spec.gate(lv["x_high"], rel)[0] else
                       "0" if spice.spec.gate(lv["x_low"], rel)[0] else "x")
                want = expect[i][k]
                if got != want:
                    bad.append(f"{dict(zip(ins, vec))} {o}={got} (V={v}) model {want}")
        print(f"LOGIC {cell} {corner} {len(seq)} vectors x {len(outs)} outputs: "
              + ("match" if not bad else "FAIL " + "; ".join(bad)))
        fail |= bool(bad)
    sys.exit(1 if fail else 0)


if __name__ == "__main__":
    main()
