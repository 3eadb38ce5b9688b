"""ngspice runner of the independent bench (scripts/bench/): the bench builds
its own decks; this writes each into its run folder with a .spiceinit (the
kit's spinit plus one thread per ngspice process) and returns what the deck
prints as "name = value" lines. It shares no code with the characteriser
(scripts/char/) or its runner (scripts/sim/spice.py); like them it reads the
spec (scripts/spec.py) and loads the kit's models as scripts/kit.py selects
them (the subset scripts/checks/kit_models.py proves equal to the kit's whole
model library).
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import kit as kit_models  # noqa: E402  (the kit's models as every deck loads them)
import spec  # noqa: E402  (the data: corners, tolerances)


kit = kit_models.kit_root


def header(corner, netlists):
    """Model library of the corner, its temperature, the netlists, the solver options."""
    c = spec.corner(corner)
    lines = [f".lib {kit_models.models()} {c['process']}"]
    lines += [f".include {os.path.abspath(n)}" for n in netlists]
    # KLU, as the characteriser's decks: on bank32's R+C netlist a bench deck ran
    # 44 s against 71 s with ngspice's default Sparse 1.3, the four measured
    # figures equal within 1e-4 (build/bench/sky130_ulvls__bank32/*_runs)
    lines += [".option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15 klu", f".temp {c['temp']:g}"]
    return "\n".join(lines) + "\n"


def ports(netlist, name):
    """Port names of .subckt name in a netlist (continuation lines joined); exit
    with one line if it has none."""
    for line in open(netlist).read().replace("\n+", " ").splitlines():
        t = line.split()
        if len(t) > 2 and t[0].lower() == ".subckt" and t[1] == name:
            return t[2:]
    sys.exit(f"bench: no .subckt {name} in {netlist}")


def run(deck, path):
    """Write deck to path (.spice), run ngspice in batch there, return {name: value}
    of every "name = value" line of its output (log beside the deck)."""
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    init = os.path.join(d, ".spiceinit")
    if not os.path.exists(init):
        with open(os.path.join(kit(), "libs.tech", "ngspice", "spinit")) as fh, open(init, "w") as out:
            out.write(fh.read() + "\n* bench: one BSIM4 thread per ngspice process\nset num_threads=1\n")
    with open(path, "w") as fh:
        fh.write(deck)
    p = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.splitext(path)[0] + ".log", "w") as fh:
        fh.write(log)
    if p.returncode != 0 or re.search(r"^\s*(fatal|Error: .*(singular|timestep too small))", log, re.M | re.I):
        raise RuntimeError(f"bench: ngspice failed on {path} (see its .log)")
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", log, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out
