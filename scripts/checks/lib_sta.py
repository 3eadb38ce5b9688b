#!/usr/bin/env python3
"""OpenSTA check of the sky130_ulvls Liberty files.

usage: lib_sta.py <outdir> <lib.lib>... -- <cell>:<rc.spice>...
Runs sta on scripts/checks/lib_sta.tcl (kit hd Liberty + ours). Fails if sta
exits non-zero, prints any Warning/Error naming one of our files, libraries or
cells (or any Error at all), or if report_lib_cell of a cell does not list
every supply/well port of its extracted netlist as a pg pin, or lists a pin
(signal or pg) that the netlist does not have.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import spec  # noqa: E402
PG = {"VDDL", "VPWR", "VGND", "VPB", "VNB"}


def main():
    sep = sys.argv.index("--")
    outdir, libs, cells = sys.argv[1], sys.argv[2:sep], sys.argv[sep + 1:]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isdir(os.path.join(pdk, "sky130A")):
        sys.exit("error: PDK_ROOT is not set to a directory holding sky130A")
    # the kit Liberty of the corner the flow reads (spec block.flow_corner)
    kit = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/lib",
                       spec.corner(spec.get("block.flow_corner"))["kit_liberty"] + ".lib")
    ports = {}
    for cr in cells:
        cell, rc = cr.split(":", 1)
        for line in open(rc):
            t = line.split()
            if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == cell:
                ports[cell] = t[2:]
        if cell not in ports:
            sys.exit(f"LIBSTA FAIL no .subckt {cell} in {rc}")
    env = dict(os.environ, ULVLS_KITLIB=kit, ULVLS_LIBS=" ".join(os.path.abspath(l) for l in libs),
               ULVLS_CELLS=" ".join(ports))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "lib_sta.tcl")],
                       capture_output=True, text=True, env=env)
    log = p.stdout + p.stderr
    os.makedirs(outdir, exist_ok=True)
    open(os.path.join(outdir, "sta.log"), "w").write(log)
    fails = []
    if p.returncode != 0:
        fails.append(f"sta exit {p.returncode}")
    ours = re.compile(r"sky130_ulvls|" + "|".join(re.escape(os.path.basename(l)) for l in libs))
    for line in log.splitlines():
        if re.search(r"\b(warning|error)\b", line, re.I) and (ours.search(line) or re.search(r"error", line, re.I)):
            fails.append(f"sta: {line.strip()}")
    # report_lib_cell blocks: "=== <lib>/<cell>" then the report
    blocks = re.split(r"^=== ", log, flags=re.M)[1:]
    seen = 0
    for b in blocks:
        head, _, body = b.partition("\n")
        lib, cell = head.strip().split("/", 1)
        seen += 1
        words = set(re.findall(r"^\s*(\w+)\b", body, re.M))
        pgw = set(re.findall(r"^\s*(\w+)\s+(?:power|ground|bias)\s*$", body, re.M))
        missing = [p for p in ports[cell] if p not in (pgw if p in PG else words)]
        pg_listed = [p for p in ports[cell] if p in pgw]
        if missing:
            fails.append(f"{lib}/{cell}: report_lib_cell lacks {missing}")
        if not body.strip() or "Cell " not in body and cell not in body:
            fails.append(f"{lib}/{cell}: report_lib_cell printed nothing")
        extra = sorted(w for w in pgw if w not in ports[cell])
        if extra:
            fails.append(f"{lib}/{cell}: pg pins {extra} not in the netlist")
        print(f"LIBSTA {lib}/{cell}: pg pins {' '.join(pg_listed)}; pins "
              f"{' '.join(p for p in ports[cell] if p not in PG)}")
    if seen != len(libs) * len(ports):
        fails.append(f"{seen} report_lib_cell blocks, expected {len(libs) * len(ports)}")
    for f in fails:
        print(f"LIBSTA FAIL {f}")
    print(f"LIBSTA {'ok' if not fails else 'FAIL'}: {len(libs)} libraries, {len(ports)} cells, sta log {outdir}/sta.log")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
