#!/usr/bin/env python3
"""The kit's models as the decks load them (scripts/kit.py: each .lib section
with its continuous models only) must solve every cell exactly as the kit's
whole section does.

usage: kit_models.py check <outdir> NETLIST:SUBCKT ... [--models FILE]
       kit_models.py damages <outdir> NETLIST:SUBCKT ...

check: at every corner of the spec, one deck holds every given cell (and the
kit's sky130_fd_sc_hd__inv_1, which the kit phase of compare_kit.md drives),
each port on a source of its own (rails at the corner's supplies, every other
port at its own level between them, with its own AC magnitude). ngspice solves
it twice, once with the kit's model library and once with FILE (default: what
scripts/kit.py writes): the operating point and the AC solution at two
frequencies, every node and branch printed to 16 digits. The charges and
capacitances of the devices enter the AC solution, their currents the
operating point. A line that differs is a mismatch (spec: kit_models
value_mismatches); so is a cell that left nothing to compare.
damages: copies of the subset that must fail: each section's FET parameters
taken from another process corner, and the FET models not loaded.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "..", "sim"))
import kit  # noqa: E402
import spec  # noqa: E402
import spice  # noqa: E402

KIT_CELL = ("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", "sky130_fd_sc_hd__inv_1")
RAILS = {"VGND": "0", "VNB": "0", "VPWR": "vddh", "VPB": "vddh", "VDDL": "vddl"}


def cells(args):
    out = [(os.path.join(kit.kit_root(), KIT_CELL[0]), KIT_CELL[1])]
    for a in args:
        net, _, sub = a.rpartition(":")
        if not net or not os.path.isfile(net):
            sys.exit(f"kit_models: no netlist {net or a} (NETLIST:SUBCKT)")
        out.append((os.path.abspath(net), sub))
    return out


def deck(models, corner, cs):
    c = spec.corner(corner)
    v = {"0": 0.0, "vddh": c["vddh"], "vddl": c["vddl"]}
    lines = [f"* kit_models: every cell on its own sources, {corner}", f".lib {os.path.abspath(models)} {c['model']}",
             f".temp {c['temp']:g}"] + [f".include {n}" for n, _ in cs]
    k = 0
    for i, (net, sub) in enumerate(cs):
        nodes = []
        for p in spice.subckt_ports(net, sub, "kit_models"):
            k += 1
            # a signal port at its own level between the rails, so every device
            # of the cell conducts at a bias of its own
            level = v[RAILS[p]] if p in RAILS else round(c["vddh"] * k / 41, 6)
            nodes.append(f"n{i}_{re.sub(r'[^A-Za-z0-9]', '_', p)}")
            lines.append(f"V{i}_{nodes[-1]} {nodes[-1]} 0 dc {level} ac {k}")
        lines.append(f"X{i} {' '.join(nodes)} {sub}")
    lines += [".control", "set numdgt=16", "op", "echo KITMODELS-OP", "print all",
              "ac lin 2 1e6 1e8", "echo KITMODELS-AC", "print all", "echo KITMODELS-END", ".endc", ".end", ""]
    return "\n".join(lines)


def solve(models, corner, cs, path):
    """The printed solution lines of the deck on `models` (None when ngspice failed)."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(deck(models, corner, cs))
    spice.write_spiceinit(os.path.dirname(path))
    p = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=os.path.dirname(path),
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.splitext(path)[0] + ".log", "w") as fh:
        fh.write(log)
    m = re.search(r"^KITMODELS-OP\n(.*)^KITMODELS-END", log, re.M | re.S)
    if p.returncode != 0 or not m or re.search(r"^\s*(fatal|error)", log, re.M | re.I):
        return None
    return [l for l in m.group(1).splitlines() if " = " in l]


_KIT = {}   # corner -> the kit's own solution (the damages compare with it again)


def check(outdir, cs, models=None):
    """Mismatching lines per corner, gated by the spec; True when every corner passes."""
    row, = spec.limits("kit_models")
    sub = models or kit.models()
    full = kit.source()
    ok_all = True
    for corner in spec.corners():
        d = os.path.join(outdir, corner)
        if corner not in _KIT:
            _KIT[corner] = solve(full, corner, cs, os.path.join(d, "kit.spice"))
        a = _KIT[corner]
        if a is None:
            raise SystemExit(f"kit_models: ngspice failed on the kit's own models ({d}/kit.log)")
        b = solve(sub, corner, cs, os.path.join(d, "subset.spice"))
        if b is None:
            print(f"KITMODELS {corner}: ngspice failed on {sub} (see {d}/subset.log)")
            n = len(a)
        else:
            n = sum(1 for x, y in zip(a, b) if x != y) + abs(len(a) - len(b))
            # every cell must have left values to compare (its nodes are m.x<i>. / n<i>_)
            for i in range(len(cs)):
                if not any(re.match(rf"\S*\bx{i}\.|n{i}_", l) for l in a):
                    print(f"KITMODELS {corner}: cell {cs[i][1]} left no value to compare")
                    n += 1
        ok, text = spec.gate(row, n)
        print(f"KITMODELS {corner}: {len(a)} values (operating point, AC at 1 MHz and 100 MHz) of "
              f"{len(cs)} cells, kit's models against {os.path.relpath(sub)}: {text}")
        ok_all &= ok
    return ok_all


def damages(outdir, cs):
    """Copies of the subset that must fail."""
    good = open(kit.models()).read()
    procs = sorted({c["model"] for c in spec.corners().values()})
    swap = {p: procs[(i + 1) % len(procs)] for i, p in enumerate(procs)}
    dam = {
        "fet_parameters_of_another_corner": re.sub(
            r"parameters_fet_(\w+)\.spice", lambda m: f"parameters_fet_{swap.get(m.group(1), procs[0])}.spice", good),
        "fet_models_not_loaded": re.sub(r"^\.include \S*models_fet\.spice\n", "", good, flags=re.M),
    }
    bad = 0
    for name, text in dam.items():
        if text == good:
            print(f"KITMODELS DAMAGE {name}: the damage changed nothing: FAIL")
            bad += 1
            continue
        path = os.path.join(outdir, name, "models.lib")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as fh:
            fh.write(text)
        passed = check(os.path.join(outdir, name), cs, path)
        print(f"KITMODELS DAMAGE {name}: expected FAIL, got {'PASS' if passed else 'FAIL'}")
        bad += passed
    print(f"KITMODELS damages: {len(dam) - bad} of {len(dam)} as expected")
    return bad == 0


def main(argv):
    models = None
    if "--models" in argv:
        i = argv.index("--models")
        models = argv[i + 1]
        argv = argv[:i] + argv[i + 2:]
    if len(argv) < 2 or argv[0] not in ("check", "damages"):
        sys.exit(__doc__)
    cs = cells(argv[2:])
    if argv[0] == "check":
        return 0 if check(argv[1], cs, models) else 1
    return 0 if damages(argv[1], cs) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
