#!/usr/bin/env python3
"""The Liberty's multi-voltage attributes against the cell: which supply
domain each pin is in, whether the cell shifts levels and which way, whether
it isolates and on which pins. Part of the independent bench: the domains
come from the cell's xschem netlist (the source), the isolation from the
cell's simulated truth table (scripts/bench/lib_function.py sim, on its R+C
netlist), the supply voltages from the Liberty's voltage_map (which stage spec
compares with the spec's corners); nothing of the Liberty writer.

usage: lib_mv.py <file.lib> <build-dir> <simdir>
       lib_mv.py damages <file.lib> <build-dir> <simdir> <workdir>
  (<build-dir>/<cell>/xschem/<cell>.spice, <simdir>/<cell>__<corner>.json)

Domains (schematic, flattened through its subcircuits): an input's power is
the supply port that the pfets it gates reach through pfet channels, its
ground the port the nfets it gates reach through nfet channels; an output's
power and ground are the ports its pull-up and pull-down reach (a one-sided
output, a tie's HI or LO: those that the stage driving its driver's gate
reaches). Exactly one
of each, or the pin fails. Then, for every signal pin (a bus bit by bit, on
its own pin group where the bus has one):
  related_power_pin, related_ground_pin  = the pin's domain
  input_signal_level (input)             = its domain's voltage_name; required
                                           where the domain is not the outputs'
  level_shifter_data_pin (input)         = true exactly where the domain is not the outputs'
and for the cell:
  is_level_shifter                       = true exactly when such an input exists
  level_shifter_type                     = LH when every such input's supply is below
                                           the outputs', HL when above
  is_isolation_cell                      = true exactly when an input clamps every
                                           output to one constant at one of its values
                                           (with VDDL on and in every VDDL-off copy),
                                           the outputs following other inputs otherwise
  isolation_cell_enable_pin              = true exactly on that input
  isolation_cell_data_pin                = true exactly on the inputs the outputs follow
One line per judged attribute; rc 1 on any mismatch (metric mv_mismatches).

damages: copies of the file, each with one attribute of one cell changed to
another value the format allows, or deleted, or added where the cell does not
make its claim, or overridden on one bit of a bus by a pin group; every copy
must fail, the file itself must pass.
"""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import libread  # noqa: E402
from lib_function import signal_pins, base, edit, _group, _attr, _pin as _pin_span  # noqa: E402
from ngs import spec  # noqa: E402


# ------------------------------------------------------------------ schematic domains
def subckts(path):
    """{name: (ports, [lines])} of a SPICE netlist (continuations joined)."""
    out, cur = {}, None
    lines = []
    for ln in open(path):
        ln = ln.rstrip("\n")
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            out[cur] = ([p for p in t[2:] if "=" not in p], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur:
            out[cur][1].append(t)
    return out


def devices(subs, cell, conn=None, path=""):
    """Flat MOSFETs of cell: (kind 'p'|'n', drain, gate, source) with nets
    named by the top cell's ports or by their hierarchical path."""
    ports, body = subs[cell]
    conn = conn or {p: p for p in ports}
    name = lambda n: conn.get(n, f"{path}{n}")                     # noqa: E731
    out = []
    for t in body:
        if not t[0][0] in "xX":
            continue
        args = [a for a in t[1:] if "=" not in a]
        model = args[-1]
        if model in subs:
            sub_ports = subs[model][0]
            out += devices(subs, model, {sp: name(n) for sp, n in zip(sub_ports, args[:-1])}, f"{path}{t[0]}/")
        elif re.match(r"sky130_fd_pr__(p|n)fet", model):
            d, g, s = args[0], args[1], args[2]
            out.append((model[len("sky130_fd_pr__")], name(d), name(g), name(s)))
    return out


def reach(devs, kind, starts, ports):
    """Ports reached from the nets starts through channels of kind."""
    seen, todo, hit = set(starts), list(starts), set()
    while todo:
        n = todo.pop()
        if n in ports:
            hit.add(n)
            continue
        for k, d, g, s in devs:
            if k != kind:
                continue
            for a, b in ((d, s), (s, d)):
                if a == n and b not in seen:
                    seen.add(b)
                    todo.append(b)
    return hit


def domains(sch, cell, supplies, grounds, signals):
    """{pin: (power, ground)} of the signal pins, or {pin: error text}."""
    subs = subckts(sch)
    if cell not in subs:
        raise SystemExit(f"lib_mv: no subckt {cell} in {sch}")
    devs = devices(subs, cell)
    out = {}
    for pin, direction in signals.items():
        dom = []
        for kind, rails in (("p", supplies), ("n", grounds)):
            if direction == "input":
                starts = [x for k, d, g, s in devs if k == kind and g == pin for x in (d, s)]
            else:
                starts = [pin] if any(k == kind and pin in (d, s) for k, d, g, s in devs) else []
                if not starts:
                    # a one-sided output (tie HI, LO): the rail of the stage that
                    # drives its driver's gate
                    starts = [x for k, d, g, s in devs if k == kind
                              for gn in {g2 for k2, d2, g2, s2 in devs if pin in (d2, s2)}
                              if gn in (d, s) for x in (d, s)]
            dom.append(reach(devs, kind, starts, set(rails)) if starts else set())
        if all(len(x) == 1 for x in dom):
            out[pin] = (dom[0].pop(), dom[1].pop())
        else:
            out[pin] = f"domain of {pin} not one supply and one ground: power {sorted(dom[0])}, ground {sorted(dom[1])}"
    return out


# ------------------------------------------------------------------ isolation from the truth table
def isolation(d):
    """(enable pins, data pins) the simulated cell shows: E enables when at one
    value of E every output is one constant level on every vector and in every
    VDDL-off copy, and the outputs follow some other input at the other value."""
    rows, outs = d["vectors"], d["outputs"]
    enables, data = [], set()
    for e in [p for p in d["inputs"] if p == base(p)]:
        for val in (0, 1):
            on = [r for r in rows if r["in"][e] == val]
            other = [r for r in rows if r["in"][e] != val]
            levels = {r["out"][o] for r in on for o in outs} | \
                     {c[o] for r in on for c in r.get("off", {}).values() for o in outs}
            if len(levels) != 1 or levels == {"x"} or not other:
                continue
            # the inputs in groups (a scalar pin, a bus: its patterns move its bits together);
            # a group is data when two vectors differing in it alone give other outputs
            groups = {}
            for p in d["inputs"]:
                if p != e:
                    groups.setdefault(base(p), []).append(p)
            follows = set()
            for g, members in groups.items():
                rest = [q for q in d["inputs"] if q not in members]
                if any(all(r1["in"][q] == r2["in"][q] for q in rest) and r1["out"] != r2["out"]
                       for r1 in other for r2 in other):
                    follows |= set(members)
            if follows:
                enables.append(e)
                data |= follows
    return enables, data


# ------------------------------------------------------------------ check
def truth(attrs, key):
    return str(attrs.get(key, "false")).strip('"').lower() == "true"


def check(lib_path, build, simdir):
    L = libread.read(lib_path)
    corner = L.name.split("__", 1)[-1]
    vmap = {a[0]: float(a[1]) for a in L.complex.get("voltage_map", []) if len(a) == 2}
    name = os.path.basename(lib_path)
    bad, n = 0, 0

    def judge(cell, what, have, want):
        nonlocal bad
        ok = have == want
        bad += not ok
        print(f"MV {name} {cell} {what}: {have!r}" + (" ok" if ok else f" FAIL (the cell gives {want!r})"))

    for cg in L.find("cell"):
        pins = signal_pins(cg, L)
        if not pins:
            continue
        n += 1
        pg = {g.name: g.attrs for g in cg.find("pg_pin")}
        supplies = [p for p, a in pg.items() if a.get("pg_type") == "primary_power"]
        grounds = [p for p, a in pg.items() if a.get("pg_type") == "primary_ground"]
        sch = os.path.join(build, cg.name, "xschem", f"{cg.name}.spice")
        if not os.path.isfile(sch):
            print(f"MV {name} {cg.name} FAIL: no schematic netlist {sch}")
            bad += 1
            continue
        dirs = {b: a.get("direction") for b, (_, a) in pins.items()}
        dom = domains(sch, cg.name, supplies, grounds, dirs)
        out_dom = {dom[b] for b in pins if dirs[b] == "output" and not isinstance(dom[b], str)}
        for b, (label, attrs) in pins.items():
            if isinstance(dom[b], str):
                print(f"MV {name} {cg.name} {b} FAIL: {dom[b]}")
                bad += 1
                continue
            power, ground = dom[b]
            judge(cg.name, f"{b} related_power_pin", attrs.get("related_power_pin"), power)
            judge(cg.name, f"{b} related_ground_pin", attrs.get("related_ground_pin"), ground)
            if dirs[b] != "input":
                continue
            foreign = (power, ground) not in out_dom
            level = pg.get(power, {}).get("voltage_name", power)
            if foreign or "input_signal_level" in attrs:
                judge(cg.name, f"{b} input_signal_level", attrs.get("input_signal_level"), level)
            judge(cg.name, f"{b} level_shifter_data_pin", truth(attrs, "level_shifter_data_pin"), foreign)
        shifted = [dom[b] for b in pins if dirs[b] == "input" and not isinstance(dom[b], str) and dom[b] not in out_dom]
        judge(cg.name, "is_level_shifter", truth(cg.attrs, "is_level_shifter"), bool(shifted))
        if shifted and len(out_dom) == 1:
            vo = vmap.get(pg[next(iter(out_dom))[0]].get("voltage_name"))
            vi = {vmap.get(pg[p].get("voltage_name")) for p, _ in shifted}
            want = "LH" if all(v < vo for v in vi) else "HL" if all(v > vo for v in vi) else "HL_LH"
            judge(cg.name, f"level_shifter_type (inputs at {sorted(vi)} V, outputs at {vo} V)",
                  cg.attrs.get("level_shifter_type"), want)
        elif "level_shifter_type" in cg.attrs:
            judge(cg.name, "level_shifter_type", cg.attrs["level_shifter_type"], None)
        path = os.path.join(simdir, f"{cg.name}__{corner}.json")
        if not os.path.isfile(path):
            print(f"MV {name} {cg.name} FAIL: no simulation {path}")
            bad += 1
            continue
        enables, data = isolation(json.load(open(path)))
        judge(cg.name, "is_isolation_cell", truth(cg.attrs, "is_isolation_cell"), bool(enables))
        ins = [b for b in pins if dirs[b] == "input"]
        judge(cg.name, "isolation_cell_enable_pin on", [b for b in ins if truth(pins[b][1], "isolation_cell_enable_pin")],
              [b for b in ins if b in enables])
        judge(cg.name, "isolation_cell_data_pin on", [b for b in ins if truth(pins[b][1], "isolation_cell_data_pin")],
              [b for b in ins if b in data])
    ok = n and not bad
    for r in spec.limits("lib_mv", None, corner):
        g, t = spec.gate(r, bad)
        print(f"GATE lib_mv {corner} {t} {'ok' if g else 'FAIL'}")
        ok = ok and g
    print(f"MV {name}: {n} cells, {bad} mismatches")
    return 0 if ok else 1


PIN_ATTRS = ("related_power_pin", "related_ground_pin", "input_signal_level", "level_shifter_data_pin",
             "isolation_cell_enable_pin", "isolation_cell_data_pin")
CELL_ATTRS = ("is_level_shifter", "level_shifter_type", "is_isolation_cell")


def other_value(attr, value, pg):
    """Another value of attr that the Liberty format allows."""
    v = value.strip('"')
    if attr in ("related_power_pin", "input_signal_level"):
        alt = [p for p, a in pg.items() if a.get("pg_type") == "primary_power" and p != v]
        return f'"{alt[0]}"' if alt else None
    if attr == "related_ground_pin":
        return '"VPWR"'
    if attr == "level_shifter_type":
        return {"LH": "HL", "HL": "LH", "HL_LH": "LH"}[v]
    return "false" if v == "true" else "true"


def damages(lib_path, build, simdir, work):
    import contextlib
    import io
    import shutil
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    text = open(lib_path).read()
    L = libread.read(lib_path)
    copies = []
    for cg in L.find("cell"):
        pins = signal_pins(cg, L)
        if not pins:
            continue
        pg = {g.name: g.attrs for g in cg.find("pg_pin")}
        lo, hi = _group(text, "cell", cg.name)
        for a in CELL_ATTRS:
            if a in cg.attrs:
                m = _attr(text, lo, hi, a)
                copies.append((f"{cg.name} {a} deleted", text[:m.start()] + text[m.end():]))
                copies.append((f"{cg.name} {a} {other_value(a, cg.attrs[a], pg)}",
                               text[:m.start()] + m.group(1) + other_value(a, cg.attrs[a], pg) + ";\n" + text[m.end():]))
        for a in ("is_level_shifter", "is_isolation_cell"):
            if a not in cg.attrs:                         # a claim the cell does not make, added
                copies.append((f"{cg.name} {a} true added", text[:lo] + f"\n        {a} : true;" + text[lo:]))
        groups = [(g.name, g.attrs) for g in cg.find("pin") + cg.find("bus")]
        for name, attrs in groups:
            if attrs.get("direction") == "input":
                for a in ("level_shifter_data_pin", "isolation_cell_enable_pin", "isolation_cell_data_pin"):
                    if a not in attrs:
                        pl, _ = _pin_span(text, cg.name, name)
                        copies.append((f"{cg.name} {name} {a} true added",
                                       text[:pl] + f"\n            {a} : true;" + text[pl:]))
            for a in PIN_ATTRS:
                if a not in attrs:
                    continue
                alt = other_value(a, attrs[a], pg)
                copies.append((f"{cg.name} {name} {a} deleted", edit(text, cg.name, name, f"the {a} line deleted")))
                if alt is not None:
                    pl, ph = _pin_span(text, cg.name, name)
                    m = _attr(text, pl, ph, a)
                    copies.append((f"{cg.name} {name} {a} {alt}",
                                   text[:m.start()] + m.group(1) + alt + ";\n" + text[m.end():]))
        for g in cg.find("bus"):
            for a in ("related_power_pin", "isolation_cell_data_pin", "level_shifter_data_pin"):
                if a in g.attrs:
                    bit = next(b for b in pins if base(b) == g.name and b != g.name)
                    grp = f'pin ("{bit}") {{ {a} : {other_value(a, g.attrs[a], pg)}; }}'
                    copies.append((f"{cg.name} {grp} inside bus {g.name}",
                                   edit(text, cg.name, g.name, f"{grp} added inside bus {g.name}")))
    bad = 0
    for k, (what, new) in enumerate([("unedited", text)] + copies):
        cp = os.path.join(work, f"m{k:03d}.lib")
        open(cp, "w").write(new)
        buf = io.StringIO()
        with contextlib.redirect_stdout(buf):
            rc = check(cp, build, simdir)
        want = 0 if what == "unedited" else 1
        ok = (rc != 0) == bool(want)
        bad += not ok
        ev = [ln for ln in buf.getvalue().splitlines() if "FAIL" in ln and not ln.startswith("GATE")]
        if not ok or k < 2 or os.environ.get("VERBOSE"):
            print(f"MVDAMAGE {what}: {'FAIL' if rc else 'PASS'} (expected {'FAIL' if want else 'PASS'}) "
                  f"{'ok' if ok else 'NOT AS EXPECTED'} | {' / '.join(ev)[:200]}")
    print(f"MVDAMAGE {os.path.basename(lib_path)}: {len(copies) + 1 - bad} of {len(copies) + 1} as expected")
    return 1 if bad or not copies else 0


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "damages":
        sys.exit(damages(*sys.argv[2:]))
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    sys.exit(check(*sys.argv[1:]))
