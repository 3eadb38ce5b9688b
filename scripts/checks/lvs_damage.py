#!/usr/bin/env python3
"""Damaged copies of the two netlists an LVS compares, each run through the
project's LVS check (scripts/checks/lvs.sh) with its expected verdict: the
LVS check alone must fail every damage past a limit and pass every one inside.

usage: lvs_damage.py <cell> <layout.spice> <schematic.spice> <workdir> [--case damages.txt]
Without --case, the damages made from the day's netlists:
  - the first two ports exchanged on the schematic's .subckt line, and on the
    layout's; two supply ports (VPWR, VGND) exchanged on the schematic's: FAIL
  - for the first device of every model in the schematic: its W, then its L,
    scaled by 1 + t + s (just past the kit netgen setup's tolerance t for that
    model, s = the spec's step of a tolerance): FAIL; by 1 + t - s: PASS
  - no edit: PASS (the control)
With --case, the lines of a case file "netlist | edit | expected" (case c-2),
edits "exchange P and Q on the .subckt line", "W|L of <device> (<old>) -> <new>"
and "no edit".
Prints one row per copy (damage | expected | got | the check's lines) and
"LVSDAMAGE <n> of <m> as expected"; exit 1 when any is not as expected.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
import spec  # noqa: E402
from lvs_ports import ports  # noqa: E402  (the .subckt port reader of the LVS check)


class DamageError(Exception):
    pass


def kit_tolerances():
    """{model: {"w": t, "l": t}} from the kit's netgen setup (sky130A_setup.tcl):
    each "tolerance {w a} {l b}" line applies to the device list built just
    before it ("set devices {}" then "lappend devices ...")."""
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "netgen", "sky130A_setup.tcl")
    tol, devices = {}, []
    for line in open(path):
        if re.match(r"\s*set\s+devices\s+\{\}", line):
            devices = []
        m = re.match(r"\s*lappend\s+devices\s+(.+)", line)
        if m:
            devices += m.group(1).split()
        m = re.search(r"\btolerance\s+(.*)$", line)
        if m:
            vals = {k.lower(): float(v) for k, v in re.findall(r"\{(\w+)\s+([0-9.]+)\}", m.group(1))}
            for d in devices:
                tol.setdefault(d, {}).update(vals)
    return tol


def lines_joined(text):
    return text.replace("\n+", " ").splitlines()


def swap_ports(text, cell, a, b):
    out, done = [], False
    for line in lines_joined(text):
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1] == cell:
            if a not in t[2:] or b not in t[2:]:
                raise DamageError(f"port {a} or {b} not on the .subckt line of {cell}")
            i, j = t.index(a), t.index(b)
            t[i], t[j] = t[j], t[i]
            line, done = " ".join(t), True
        out.append(line)
    if not done:
        raise DamageError(f"no .subckt {cell}")
    return "\n".join(out) + "\n"


def set_param(text, device, key, new):
    out, n = [], 0
    for line in lines_joined(text):
        t = line.split()
        if t and t[0] == device:
            line, k = re.subn(rf"(?i)(\s{key}=)([0-9.eE+-]+)", lambda m: m.group(1) + new, line)
            n += k
        out.append(line)
    if n != 1:
        raise DamageError(f"{device}: {n} '{key}=' values, expected one")
    return "\n".join(out) + "\n"


def devices(text):
    """[(name, model, {param: value})] of the X/M device lines."""
    out = []
    for line in lines_joined(text):
        t = line.split()
        if t and t[0][0] in "XxMm" and len(t) > 2:
            params = {k.lower(): v for k, v in (p.split("=", 1) for p in t if "=" in p)}
            model = next((w for w in reversed([w for w in t[1:] if "=" not in w])), None)
            out.append((t[0], model, params))
    return out


def generated(cell, lay, sch):
    """[(netlist, what, edit-fn, expected)] of the damages made from the day's netlists."""
    sp = ports(sch, cell)
    if sp is None:
        raise DamageError(f"no .subckt {cell} in {sch}")
    out = [("schematic", f"exchange {sp[0]} and {sp[1]} on the .subckt line",
            lambda s: swap_ports(s, cell, sp[0], sp[1]), "FAIL"),
           ("layout", f"exchange {sp[0]} and {sp[1]} on the .subckt line",
            lambda s: swap_ports(s, cell, sp[0], sp[1]), "FAIL")]
    if "VPWR" in sp and "VGND" in sp:
        out.append(("schematic", "exchange VPWR and VGND on the .subckt line",
                    lambda s: swap_ports(s, cell, "VPWR", "VGND"), "FAIL"))
    tol = kit_tolerances()
    step = spec.step({"kind": "tolerance", "value": 1.0})      # fraction of a tolerance
    seen = set()
    for name, model, params in devices(open(sch).read()):
        if model in seen:
            continue
        seen.add(model)
        if model not in tol:
            raise DamageError(f"{model}: no tolerance in the kit's netgen setup")
        for key in ("w", "l"):
            t = tol[model].get(key)
            if t is None or key not in params:
                raise DamageError(f"{name} ({model}): no {key} tolerance or value")
            old = float(params[key])
            for side, f, want in (("past", 1 + t + step * t, "FAIL"), ("inside", 1 + t - step * t, "PASS")):
                new = f"{old * f:.6g}"
                out.append(("schematic", f"{key.upper()} of {name} ({params[key]}) -> {new} (just {side} the "
                            f"{t:g} tolerance of {model})",
                            lambda s, n=name, k=key, v=new: set_param(s, n, k, v), want))
    out.append(("schematic", "no edit (control)", lambda s: s, "PASS"))
    return out


def from_case(cell, path):
    out = []
    for line in open(path):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = [p.strip() for p in line.split("|")]
        if len(parts) != 3 or parts[0] not in ("schematic", "layout") or parts[2] not in ("PASS", "FAIL"):
            raise DamageError(f"{path}: bad line '{line}'")
        where, what, want = parts
        m = re.match(r"exchange (\S+) and (\S+) on the \.subckt line", what)
        n = re.match(r"([WL]) of (\S+) \(([0-9.]+)\) -> ([0-9.]+)", what)
        if m:
            fn = (lambda s, a=m.group(1), b=m.group(2): swap_ports(s, cell, a, b))
        elif n:
            fn = (lambda s, k=n.group(1).lower(), d=n.group(2), v=n.group(4): set_param(s, d, k, v))
        elif what.startswith("no edit"):
            fn = (lambda s: s)
        else:
            raise DamageError(f"{path}: edit not understood: '{what}'")
        out.append((where, what, fn, want))
    return out


def main(argv):
    if len(argv) not in (4, 6):
        sys.exit(__doc__)
    cell, lay, sch, work = argv[:4]
    os.makedirs(work, exist_ok=True)
    try:
        damages = from_case(cell, argv[5]) if "--case" in argv else generated(cell, lay, sch)
        rows, bad = [], 0
        for k, (where, what, fn, want) in enumerate(damages):
            src = sch if where == "schematic" else lay
            text = open(src).read()
            new = fn(text)
            if what.startswith("no edit") != (new == text):
                raise DamageError(f"'{what}': the copy {'differs' if new != text else 'is unchanged'}")
            d = os.path.join(work, f"d{k:02d}")
            os.makedirs(d, exist_ok=True)
            cp = os.path.join(d, os.path.basename(src))
            open(cp, "w").write(new)
            args = [cp, sch] if where == "layout" else [lay, cp]
            p = subprocess.run([os.path.join(HERE, "lvs.sh"), cell] + args + [os.path.join(d, "lvs")],
                               text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
            got = "PASS" if p.returncode == 0 else "FAIL"
            ok = got == want
            bad += not ok
            ev = "; ".join(l for l in p.stdout.splitlines() if l.startswith("LVS ")) or p.stdout.strip()[-200:]
            rows.append(f"LVSDAMAGE {where} | {what} | expected {want} | got {got} | {'ok' if ok else 'NOT AS EXPECTED'} | {ev}")
    except DamageError as e:
        print(f"LVSDAMAGE FAIL {cell}: {e}")
        return 1
    print("\n".join(rows))
    print(f"LVSDAMAGE {cell}: {len(rows) - bad} of {len(rows)} as expected")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
