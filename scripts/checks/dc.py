#!/usr/bin/env python3
"""Bench check of one cell on its Magic-extracted R+C netlist, at every corner.

- The extracted netlist's port order must equal the xschem netlist's (benches
  connect by position).
- A cell with a bench cells/<cell>/<cell>_<kind>.spice (kind "dc" unless
  --bench <kind> is given): run it at every corner and compare the values it
  prints with the spec's limits of check <kind> for the cell.
- A cell without devices (tap, fill): the netlist must hold no device and no
  supply may draw current (spec: check dc, metric supply_current) when every
  port sits at a different voltage (a short between two supply nets would).
usage: dc.py <cell> <rc.spice> <schematic.spice> <outdir> [--bench <kind>]
"""
import concurrent.futures as cf
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sim"))
import spice  # noqa: E402



def main():
    cell, rc, sch, outdir = sys.argv[1:5]
    p_rc, p_sch = (spice.subckt_ports(p, cell, f"DC {cell} FAIL") for p in (rc, sch))
    if p_rc != p_sch:
        print(f"DC {cell} FAIL port order differs: extracted {p_rc} schematic {p_sch}")
        return 1
    kind = sys.argv[sys.argv.index("--bench") + 1] if "--bench" in sys.argv else "dc"
    bench = os.path.join(spice.ROOT, "cells", cell, f"{cell}_{kind}.spice")
    if kind != "dc" and not os.path.exists(bench):
        print(f"DC {cell} FAIL no bench {bench}")
        return 1
    fails = []
    corners = spice.corners("tran")
    if os.path.exists(bench):
        rows = spice.spec.limits(kind, cell)
        if not rows:
            print(f"DC {cell} FAIL the spec holds no limits of check {kind} for {cell}")
            return 1
        # the corners side by side (the iso bench is minutes per corner)
        with cf.ThreadPoolExecutor(max_workers=int(os.environ.get("JOBS", "2"))) as ex:
            runs = {c: ex.submit(spice.run, bench, c, rc, os.path.join(outdir, f"{kind}_{c}")) for c in corners}
        for corner, fut in runs.items():
            res = fut.result()
            shown = []
            for r in rows:
                if r["corners"] != "all" and corner not in r["corners"]:
                    continue
                v = res.get(r["metric"].lower())
                ok, text = spice.spec.gate(r, v)
                if not ok:
                    fails.append(f"{corner} {text}")
                shown.append(f"{r['metric']}={v:.3g}" if v is not None else f"{r['metric']}=missing")
            print(f"DC {cell} {corner} " + " ".join(dict.fromkeys(shown)))
    else:
        devs = [l for l in open(rc) if re.match(r"^[XxMmDdQq]", l)]
        if devs:
            print(f"DC {cell} FAIL has devices but no DC bench ({bench})")
            return 1
        corner = next(iter(corners))
        lines = [".include @NETLIST@", ".option gmin=1e-15"]
        for i, p in enumerate(p_rc):
            lines.append(f"V{p} n_{p} 0 {0.1 + 0.25 * i:.2f}")
        lines.append(f"X1 {' '.join('n_' + p for p in p_rc)} {cell}")
        lines += [".control", "op"] + [f"let i_{p} = abs(i(V{p}))" for p in p_rc]
        lines += ["print " + " ".join(f"i_{p}" for p in p_rc), ".endc", ".end"]
        tb = os.path.join(outdir, "supply_dc.tpl")
        os.makedirs(outdir, exist_ok=True)
        open(tb, "w").write("* supply-short check\n" + "\n".join(lines) + "\n")
        res = spice.run(tb, corner, rc, os.path.join(outdir, "supply_dc"))
        rows = [r for r in spice.spec.limits("dc", cell, corner) if r["metric"] == "supply_current"]
        if not rows:
            print(f"DC {cell} FAIL the spec holds no supply_current limit for {cell}")
            return 1
        for p in p_rc:
            for r in rows:
                ok, text = spice.spec.gate(r, res.get(f"i_{p}".lower()))
                if not ok:
                    fails.append(f"supply {p}: {text} (short to another supply?)")
        print(f"DC {cell} no devices; max supply current {max(res.values()):.3g} A over {len(p_rc)} ports")
    if fails:
        print(f"DC {cell} FAIL " + "; ".join(fails))
        return 1
    print(f"DC {cell} ok")
    return 0


if __name__ == "__main__":
    sys.exit(main())
