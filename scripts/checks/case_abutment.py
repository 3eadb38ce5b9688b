#!/usr/bin/env python3
"""Case c-1 (issue 32): arrangements of leaf and kit cells built from each
cell's own GDS (scripts/checks/arrange_gds.py), checked by the kit's KLayout
deck (feol, beol, offgrid: scripts/checks/drc_klayout.sh) and by Magic
drc(full) on the same GDS read back (scripts/checks/drc_gds_magic.tcl); every
arrangement's two counts against the case's expected.txt.

usage: case_abutment.py <case-dir> <build-dir> <workdir>
  <case-dir>: arrangements.txt and expected.txt ("all: klayout_items=N
  magic_items=M", or "<name>: ..." for one arrangement).
Prints "CASE <name> klayout_items=<n> magic_items=<m> expected ... ok|FAIL" per
arrangement; exit 1 on any FAIL or an arrangement without a count.
"""
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))


def expected(path):
    out = {}
    for line in open(path):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        m = re.fullmatch(r"(\S+):\s*(.*)", line)
        if not m:
            sys.exit(f"case_abutment: {path}: bad line '{line}'")
        out[m.group(1)] = {k: int(v) for k, v in re.findall(r"(\w+)=(\d+)", m.group(2))}
    return out


def run(cmd, env=None):
    p = subprocess.run(cmd, cwd=ROOT, env=dict(os.environ, **(env or {})), text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return p.returncode, p.stdout


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    case, build, work = (os.path.abspath(a) for a in argv)
    exp = expected(os.path.join(case, "expected.txt"))
    shutil.rmtree(work, ignore_errors=True)
    gdsdir = os.path.join(work, "gds")
    rc, txt = run(["python3", os.path.join(HERE, "arrange_gds.py"), os.path.join(case, "arrangements.txt"),
                   gdsdir, "--lib-gds", build])
    print(txt, end="")
    if rc != 0:
        print("CASE FAIL: arrangements not built")
        return 1
    names = re.findall(r"^ARRANGED (\S+) ", txt, re.M)
    files = [os.path.join(gdsdir, n + ".gds") for n in names]
    rc_k, ktxt = run([os.path.join(HERE, "drc_klayout.sh")] + files, env={"JOBS": os.environ.get("JOBS", "2")})
    rc_m, _ = run([os.path.join(ROOT, "scripts", "magic", "run.sh"), os.path.join(HERE, "drc_gds_magic.tcl"),
                   os.path.join(work, "magic.log")], env={"ULVLS_GDS_FILES": " ".join(files)})
    mtxt = open(os.path.join(work, "magic.log")).read() if os.path.exists(os.path.join(work, "magic.log")) else ""
    print("".join(l + "\n" for l in ktxt.splitlines() if l.startswith("KRULE")), end="")
    print("".join(l + "\n" for l in mtxt.splitlines() if l.startswith("RULE")), end="")
    bad = 0
    for n in names:
        k = re.findall(rf"^KDRC {re.escape(n)} (\d+)$", ktxt, re.M)
        m = re.findall(rf"^DRC {re.escape(n)} (\d+)$", mtxt, re.M)
        got = {"klayout_items": int(k[0]) if len(k) == 1 else None,
               "magic_items": int(m[0]) if len(m) == 1 else None}
        want = exp.get(n, exp.get("all"))
        if want is None:
            print(f"CASE {n} FAIL: no expected line (nor 'all:') in expected.txt")
            bad += 1
            continue
        ok = all(got.get(key) == v for key, v in want.items())
        shown = " ".join(f"{key}={'missing' if v is None else v}" for key, v in got.items())
        print(f"CASE {n} {shown} expected {' '.join(f'{a}={b}' for a, b in want.items())} {'ok' if ok else 'FAIL'}")
        bad += not ok
    if rc_m != 0:
        print(f"CASE FAIL: Magic run failed ({work}/magic.log)")
        bad += 1
    print(f"CASE {len(names) - bad} of {len(names)} arrangements as expected" if names else "CASE FAIL: no arrangement")
    return 1 if bad or not names else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
