#!/usr/bin/env python3
"""The kit's device models as every ngspice deck of the library loads them.

The kit's model library (spec kit.models, under $PDK_ROOT/sky130A) has one
.lib section per process corner. Each loads the continuous models (the FETs,
diodes, resistors, capacitors and BJTs of sky130_fd_pr) and then the legacy
discrete ones (RF FETs, vpp and varactor capacitors, SONOS and SRAM cells).
No netlist of this library instantiates a legacy device (the extracted and
schematic netlists hold nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt and
pfet_01v8_lvt; the kit's sky130_fd_sc_hd inverters the same), yet parsing them
took 6.5 s of every ngspice run: a one-transistor deck loads in 6.6 s with
the whole tt section and in 0.13 s with its continuous part. Over the 300
and more ngspice runs of `make test`, that was over a quarter of the CPU time
of CI (issue 43).

models() writes build/kit/<name of the kit file>: each .lib section of the
kit's file with the same .param lines and only the includes under spec
kit.keep, on the kit's own files where they lie (absolute paths: nothing of
the kit is copied). scripts/checks/kit_models.py proves on every cell netlist
and corner that it gives the whole section's operating point and AC solution
digit for digit.

usage: kit.py models            print the path (writing the file if it differs)
       kit.py text              print what models() writes
"""
import hashlib
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spec  # noqa: E402

# under the build folder make uses (its B, exported as ULVLS_BUILD: the release
# test builds a copy of the sources into this tree's build/), else this tree's
OUT_DIR = os.path.join(os.environ.get("ULVLS_BUILD") or os.path.join(ROOT, "build"), "kit")
SECTION = re.compile(r"^\.lib[ \t]+(\S+)[ \t]*\n(.*?)^\.endl\b[^\n]*", re.M | re.S | re.I)


def pdk_root():
    """$PDK_ROOT; one-line exit unless it holds sky130A."""
    p = os.environ.get("PDK_ROOT", "")
    if not p or not os.path.isdir(os.path.join(p, "sky130A")):
        sys.exit("error: PDK_ROOT is not set to a directory holding sky130A")
    return p


def kit_root():
    return os.path.join(pdk_root(), "sky130A")


def source():
    """The kit's model library (full path), from the spec; one-line exit if absent."""
    path = os.path.join(kit_root(), spec.load()["kit"]["models"])
    if not os.path.isfile(path):
        sys.exit(f"error: the kit has no model library {path} (spec kit.models)")
    return path


def text(path=None, keep=None):
    """The subset library: every .lib section of `path` with its .param and other
    lines, its includes under `keep` only, each on an absolute path."""
    path = path or source()
    keep = keep if keep is not None else spec.load()["kit"]["keep"]
    src = open(path).read()
    base = os.path.dirname(path)
    digest = hashlib.sha256(src.encode()).hexdigest()
    out = [f"* The device models of {path} (sha256 {digest[:16]}),",
           f"* each .lib section with only its includes under {keep}: written by scripts/kit.py",
           "* (why: its docstring); checked digit for digit against the whole sections by",
           "* scripts/checks/kit_models.py.", ""]
    sections = 0
    for m in SECTION.finditer(src):
        name, body = m.group(1), m.group(2)
        lines, dropped = [], []
        for line in body.splitlines():
            t = line.split()
            if t and t[0].lower() in (".include", ".inc", ".lib"):
                f = t[1].strip("'\"")
                if not f.startswith(keep):
                    dropped.append(f)
                    continue
                t[1] = os.path.normpath(os.path.join(base, f))
                line = " ".join(t)
            lines.append(line)
        if dropped:
            lines.append("* not loaded: " + " ".join(dropped))
        out += [f".lib {name}"] + lines + [f".endl {name}", ""]
        sections += 1
    if not sections:
        sys.exit(f"error: no .lib section in {path} (spec kit.models)")
    return "\n".join(out)


def models():
    """Path of the subset library, (re)written only when its text differs: decks
    running side by side each read a whole file (written aside, then renamed)."""
    src = source()
    body = text(src)
    path = os.path.join(OUT_DIR, os.path.basename(src))
    try:
        if open(path).read() == body:
            return path
    except OSError:
        pass
    os.makedirs(OUT_DIR, exist_ok=True)
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as fh:
        fh.write(body)
    os.replace(tmp, path)
    return path


def main(argv):
    if argv == ["models"]:
        print(models())
    elif argv == ["text"]:
        sys.stdout.write(text())
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
