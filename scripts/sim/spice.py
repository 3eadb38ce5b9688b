"""Run an ngspice bench template at a corner and return its .meas results.

A bench is a SPICE deck with @KEY@ placeholders: @PDK_ROOT@, @MODELS@ (the
kit's model library as the decks load it, scripts/kit.py), @CORNER@ (model
corner, a .lib section of @MODELS@), @TEMP@, @VDDH@, @VDDL@, @NETLIST@ (cell netlist to include), @OUT@
(output prefix), @TMAX@ (max time step, 1n unless given), plus any keys the
caller passes.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import kit  # noqa: E402
import spec  # noqa: E402


def corners(run=None):
    """{name: corner} of the spec (spec/sky130_ulvls.yaml), those of `run` if given."""
    return spec.corners(run)


# transient phase length (s) per model corner: each phase >= 5x the slowest edge
# at that corner; shared by the tran, logic and characterisation benches
PHASE = spec.phases()


def phases(cell):
    """A cell's transient phase lengths (s) per model corner: PHASE, or the
    cell's own (cells: in the spec) where its nodes settle on leakage."""
    return spec.phases(cell)


def subckt_ports(path, name, who="error"):
    """Port list of .subckt name in a netlist; exit with one line naming
    `who` (the caller's tag) if there is none."""
    # (continuation lines joined: the extracted tiles list their ports over several)
    for line in open(path).read().replace("\n+", " ").splitlines():
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == name:
            return t[2:]
    sys.exit(f"{who}: no .subckt {name} in {path}")


pdk_root = kit.pdk_root


def write_spiceinit(directory, pdk=None):
    """Put .spiceinit beside the decks of `directory`: the kit's spinit
    (ngbehavior=hsa) plus one OpenMP thread per ngspice. ngspice sets its own
    BSIM4 thread count (num_threads, not OMP_NUM_THREADS); with two threads per
    process and make -j runs filling the cores, the libgomp barriers spin and a
    18 s transient took 270 s (measured on 2 cores). Parallelism comes from
    running decks side by side instead."""
    spinit = os.path.join(pdk or pdk_root(), "sky130A", "libs.tech", "ngspice", "spinit")
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, ".spiceinit"), "w") as fh:
        fh.write(open(spinit).read())
        fh.write("* one thread per process (scripts/sim/spice.py write_spiceinit)\nset num_threads=1\n")


def run(bench, corner, netlist, out, strict=True, **keys):
    """Fill the template, run ngspice in batch, return {meas: float}.
    strict=False: a failed measurement is not an error (its value is missing),
    only a deck that does not load or simulate is."""
    c = spec.corner(corner) if isinstance(corner, str) else corner
    subs = dict(PDK_ROOT=pdk_root(), MODELS=kit.models(), CORNER=c["model"], TEMP=c["temp"], VDDH=c["vddh"],
                VDDL=c["vddl"], NETLIST=os.path.abspath(netlist), OUT=os.path.abspath(out))
    subs["TMAX"] = "1n"          # max time step; <= 1 ns keeps transition energies right
    subs.update(keys)
    deck = open(bench).read()
    for k, v in subs.items():
        deck = deck.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z_]+@", deck)
    if left:
        raise ValueError(f"{bench}: unfilled placeholders {sorted(set(left))}")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    deck_path = out + ".spice"
    with open(deck_path, "w") as fh:
        fh.write(deck)
    write_spiceinit(os.path.dirname(deck_path), subs["PDK_ROOT"])
    p = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=os.path.dirname(deck_path),
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(out + ".log", "w") as fh:
        fh.write(log)
    res = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            res[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    bad = r"fatal|^Error" if strict else r"fatal|^Error(?!: (measure|&\w+: no such variable))"
    if re.search(bad, log, re.M | re.I) or (strict and p.returncode != 0):
        raise RuntimeError(f"ngspice failed on {deck_path} (see {out}.log)")
    return res

