#!/usr/bin/env python3
"""LEF antenna areas against the layout: every signal pin of every MACRO
carries ANTENNAGATEAREA exactly when the layout connects gate area to it, and
ANTENNADIFFAREA exactly when it connects diffusion, each equal (spec: check
lef_antenna, metric antenna_area_error) to the area the Magic-extracted LVS
netlist of the cell gives: the sum of W x L (x nf x m) of the devices whose
gate is the pin's net, and of the drain (ad) and source (as) areas on it.
OpenROAD's antenna repair and check_antennas take a macro pin's gate and
diffusion areas from these lines only: a pin without one is never judged.

usage: lef_antenna.py <lef> <build-dir>   (<build-dir>/<cell>/<cell>_lvs.spice)
       lef_antenna.py damages <lef> <build-dir> <workdir>
damages: copies of the LEF, each with one ANTENNA line deleted, or its value
doubled, or halved, or an area line added to a pin the layout gives none of
that kind; every copy must fail, the LEF itself must pass.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import spec  # noqa: E402

KINDS = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")


def lef_pins(path):
    """{macro: {pin: {"use": USE, "ANTENNAGATEAREA": [values], ...}}}."""
    out, macro, pin = {}, None, None
    for raw in open(path):
        t = raw.strip().rstrip(";").split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = out.setdefault(t[1], {})
        elif t[0] == "PIN" and macro is not None:
            pin = macro.setdefault(t[1], {"use": "SIGNAL", **{k: [] for k in KINDS}})
        elif t[0] == "END" and pin is not None and len(t) > 1 and t[1] in macro:
            pin = None
        elif t[0] in ("OBS", "END") and len(t) == 1 and pin is None:
            pass
        elif pin is not None and t[0] == "USE":
            pin["use"] = t[1]
        elif pin is not None and t[0] in KINDS:
            if len(t) != 2:                  # a per-layer value: not what the flow's pins use
                pin[t[0]].append(None)
            else:
                pin[t[0]].append(float(t[1]))
    return out


def num(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}[m.group(2).lower()]
    return float(m.group(1)) * scale


def layout_areas(netlist, cell):
    """{net: {"gate": um^2, "diff": um^2}} of the extracted subckt cell (flat)."""
    lines, cur = [], False
    for ln in open(netlist):
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln.strip())
    areas = {}
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            cur = t[1] == cell
            continue
        if t[0].lower() == ".ends":
            cur = False
        if not cur or t[0][0] not in "xXmM":
            continue
        args = [a for a in t[1:] if "=" not in a]
        if len(args) < 5 or not re.match(r"sky130_fd_pr__[pn]fet", args[4]):
            continue
        p = {k.lower(): num(v) for k, v in (a.split("=", 1) for a in t[1:] if "=" in a)}
        d, g, s = args[0], args[1], args[2]
        # Magic writes w, l in um (scale 1) and ad/as in um^2
        mult = p.get("nf", 1) * p.get("m", 1) if "nf" in p or "m" in p else 1
        areas.setdefault(g, {"gate": 0.0, "diff": 0.0})["gate"] += p["w"] * p["l"] * mult
        areas.setdefault(d, {"gate": 0.0, "diff": 0.0})["diff"] += p.get("ad", 0.0)
        areas.setdefault(s, {"gate": 0.0, "diff": 0.0})["diff"] += p.get("as", 0.0)
    return areas


def check(lef, build):
    macros = lef_pins(lef)
    bad, n = 0, 0
    row = [r for r in spec.limits("lef_antenna") if r["metric"] == "antenna_area_error"]
    if len(row) != 1:
        print(f"ANTENNA FAIL: spec has {len(row)} rows of lef_antenna antenna_area_error")
        return 1
    row = row[0]
    for macro, pins in macros.items():
        net = os.path.join(build, macro, f"{macro}_lvs.spice")
        if not os.path.isfile(net):
            print(f"ANTENNA {macro} FAIL: no extracted netlist {net}")
            bad += 1
            continue
        areas = layout_areas(net, macro)
        signal = [p for p, i in pins.items() if i["use"] not in ("POWER", "GROUND")]
        if not areas and signal:
            print(f"ANTENNA {macro} FAIL: no devices in {net}")
            bad += 1
            continue
        for pin, info in pins.items():
            if info["use"] in ("POWER", "GROUND"):
                continue
            have = areas.get(pin, {"gate": 0.0, "diff": 0.0})
            for kind, key in zip(KINDS, ("gate", "diff")):
                vals, want = info[kind], round(have[key], 6)
                n += 1
                if not want and not vals:
                    continue
                if len(vals) != 1 or vals[0] is None:
                    print(f"ANTENNA {macro} {pin} {kind} FAIL: {len(vals)} layer-less values in the LEF, "
                          f"the layout connects {want:.6f} um^2")
                    bad += 1
                    continue
                ok, t = spec.gate(row, vals[0] - want)
                bad += not ok
                if not ok or os.environ.get("VERBOSE"):
                    print(f"ANTENNA {macro} {pin} {kind} {vals[0]:.6f} layout {want:.6f} um^2: {t} {'ok' if ok else 'FAIL'}")
        print(f"ANTENNA {macro}: {len(signal)} signal pins judged against {os.path.basename(net)}")
    print(f"ANTENNA {os.path.basename(lef)}: {n} areas judged, {bad} failing")
    return 1 if bad or not n else 0


def damages(lef, build, work):
    import contextlib
    import io
    import shutil
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    lines = open(lef).read().splitlines(keepends=True)
    copies, macro, pin, use = [], None, None, "SIGNAL"
    for i, ln in enumerate(lines):
        t = ln.strip().rstrip(";").split()
        if t[:1] == ["MACRO"]:
            macro = t[1]
        elif t[:1] == ["PIN"]:
            pin, use, kinds = t[1], "SIGNAL", set()
        elif t[:1] == ["USE"] and pin:
            use = t[1]
        elif t and t[0] in KINDS and pin:
            kinds.add(t[0])
            v = float(t[1])
            for what, new in (("deleted", ""), ("doubled", ln.replace(t[1], f"{2 * v:.6f}")),
                              ("halved", ln.replace(t[1], f"{v / 2:.6f}"))):
                copies.append((f"{macro} {pin} {t[0]} {what}", lines[:i] + [new] + lines[i + 1:]))
        elif t[:1] == ["END"] and pin and t[1:] == [pin]:
            if use not in ("POWER", "GROUND"):
                for k in set(KINDS) - kinds:
                    copies.append((f"{macro} {pin} {k} 0.063 added", lines[:i] + [f"    {k} 0.063000 ;\n"] + lines[i:]))
            pin = None
    bad = 0
    for k, (what, new) in enumerate([("unedited", lines)] + copies):
        cp = os.path.join(work, f"m{k:03d}.lef")
        open(cp, "w").write("".join(new))
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            rc = check(cp, build)
        ok = (rc != 0) == (what != "unedited")
        bad += not ok
        if not ok or k < 2:
            ev = [ln for ln in buf.getvalue().splitlines() if "FAIL" in ln]
            print(f"ANTDAMAGE {what}: {'FAIL' if rc else 'PASS'} {'ok' if ok else 'NOT AS EXPECTED'} | {' / '.join(ev)[:200]}")
    print(f"ANTDAMAGE {os.path.basename(lef)}: {len(copies) + 1 - bad} of {len(copies) + 1} as expected")
    return 1 if bad or not copies else 0


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "damages":
        sys.exit(damages(*sys.argv[2:]))
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(check(*sys.argv[1:]))
