#!/usr/bin/env python3
"""The release archive of sky130_ulvls: every view of every shipped cell.

usage: release.py build <archive.tar.gz> <build-dir> <cell>...
         stage lef/, liberty/, verilog/ (committed), gds/ and spice/ (built:
         <build>/<cell>/<cell>.gds, the xschem netlist, and the R+C netlist
         where one is built), README.md, reports/, spec/ and a MANIFEST with
         the sha256 of each file; write the archive (build only: make release
         checks the unmet list first)
       release.py check <archive.tar.gz> <cell>...
         every cell has its GDS, a SPICE netlist with its .subckt, a LEF MACRO,
         a Liberty cell in the library of every corner of the spec (leaf
         library for leaf cells, bank library for macros) and a Verilog module
         (Icarus preprocesses the models); exit 1 naming what is missing
"""
import hashlib
import io
import os
import re
import shutil
import subprocess
import sys
import tarfile
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import spec  # noqa: E402

ROOT = spec.ROOT
LIB = spec.get("library")


def build(archive, bdir, cells):
    name = os.path.basename(archive)[:-len(".tar.gz")]
    files = {}   # archive path -> source
    for d, pat in (("lef", r"\.lef$"), ("liberty", r"\.lib$"), ("verilog", r"\.v$"), ("reports", r"\.md$"),
                   ("spec", r"\.yaml$")):
        for f in sorted(os.listdir(os.path.join(ROOT, d))):
            if re.search(pat, f):
                files[f"{d}/{f}"] = os.path.join(ROOT, d, f)
    files["README.md"] = os.path.join(ROOT, "README.md")
    for c in cells:
        files[f"gds/{c}.gds"] = os.path.join(bdir, c, f"{c}.gds")
        files[f"spice/{c}.spice"] = os.path.join(bdir, c, "xschem", f"{c}.spice")
        rc = os.path.join(bdir, c, f"{c}_rc.spice")
        if os.path.exists(rc):
            files[f"spice/{c}_rc.spice"] = rc
    missing = [s for s in files.values() if not os.path.isfile(s)]
    if missing:
        sys.exit(f"release: not built: {' '.join(missing)}")
    manifest = "".join(f"{hashlib.sha256(open(s, 'rb').read()).hexdigest()}  {a}\n" for a, s in sorted(files.items()))
    os.makedirs(os.path.dirname(os.path.abspath(archive)), exist_ok=True)
    tmp = f"{archive}.{os.getpid()}.tmp"
    with tarfile.open(tmp, "w:gz") as tar:
        for a, s in sorted(files.items()):
            tar.add(s, arcname=f"{name}/{a}")
        info = tarfile.TarInfo(f"{name}/MANIFEST")
        info.size = len(manifest.encode())
        tar.addfile(info, io.BytesIO(manifest.encode()))
    os.replace(tmp, archive)
    print(f"release {archive}: {len(files)} files, {len(cells)} cells")


def check(archive, cells):
    bad = []
    with tempfile.TemporaryDirectory() as tmp:
        with tarfile.open(archive) as tar:
            tar.extractall(tmp, filter="data")
        top = os.path.join(tmp, os.listdir(tmp)[0])

        def text(d, pat):
            p = os.path.join(top, d)
            return "".join(open(os.path.join(p, f), errors="replace").read()
                           for f in sorted(os.listdir(p)) if re.search(pat, f)) if os.path.isdir(p) else ""
        lef = text("lef", r"\.lef$")
        vfiles = [os.path.join(top, "verilog", f) for f in sorted(os.listdir(os.path.join(top, "verilog")))]
        verilog = ""
        for pg in ([], ["-DUSE_POWER_PINS"]):
            p = subprocess.run(["iverilog", "-E", "-o", "/dev/stdout", *pg, *vfiles], capture_output=True, text=True)
            if p.returncode:
                bad.append(f"iverilog -E fails on the Verilog models: {p.stderr.strip()[:200]}")
            verilog += p.stdout
        corners = list(spec.corners("characterise"))
        for c in cells:
            macro = not c.startswith(f"{LIB}__") or "bank" in c
            gds = os.path.join(top, "gds", f"{c}.gds")
            if not os.path.isfile(gds) or c.encode() not in open(gds, "rb").read():
                bad.append(f"{c}: no GDS structure")
            sp = os.path.join(top, "spice", f"{c}.spice")
            if not os.path.isfile(sp) or not re.search(rf"^\.subckt {re.escape(c)}\b", open(sp).read(), re.M | re.I):
                bad.append(f"{c}: no SPICE .subckt")
            if not re.search(rf"^MACRO {re.escape(c)}\s*$", lef, re.M):
                bad.append(f"{c}: no LEF MACRO")
            for k in corners:
                lib = os.path.join(top, "liberty", f"{LIB}{'_bank' if macro else ''}__{k}.lib")
                if not os.path.isfile(lib) or f'cell ("{c}")' not in open(lib).read():
                    bad.append(f"{c}: no Liberty cell at {k}")
            if not re.search(rf"^\s*module {re.escape(c)}\b", verilog, re.M):
                bad.append(f"{c}: no Verilog module")
        n = sum(len(fs) for _, _, fs in os.walk(top))
    for b in bad:
        print(f"RELEASE FAIL {b}")
    print(f"RELEASE {os.path.basename(archive)}: {n} files; {len(cells)} cells x (GDS, SPICE, LEF, "
          f"Liberty at {len(corners)} corners, Verilog): {'complete' if not bad else f'{len(bad)} missing'}")
    return 1 if bad else 0


def main(argv):
    if len(argv) >= 4 and argv[0] == "build":
        build(argv[1], argv[2], argv[3:])
        return 0
    if len(argv) >= 3 and argv[0] == "check":
        return check(argv[1], argv[2:])
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
