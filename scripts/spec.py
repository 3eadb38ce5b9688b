#!/usr/bin/env python3
"""Reader of spec/sky130_ulvls.yaml: the one copy of the library's corners,
limits, tolerances and block constraints.

Python:  sys.path.insert(0, <repo>/scripts); import spec
         spec.corners("tran"), spec.corner(name), spec.phases(cell),
         spec.limits(check, cell, corner), spec.gate(row, value), spec.tolerance(name)
Shell, make and Tcl (one line each, exit 2 with one line on a bad name):
  spec.py corners [RUN [FIELD]]      corner names used by RUN (runs: in the spec), one line;
                                     with FIELD, that field of each instead (e.g. rc)
  spec.py corner NAME [FIELD]        check a corner name; print one field (process, temp, vddh, vddl, rc, kit_liberty)
  spec.py get KEY[.KEY...]           one value (lists space-separated)
  spec.py gate CHECK METRIC VALUE [--cell C] [--corner K]
                                     compare VALUE with every row of CHECK/METRIC that
                                     applies; print one GATE line per row; exit 1 on a violation
                                     (a gate on spec/unmet.yaml that fails prints UNMET, exit 0)
  spec.py record FIGURE VALUE [UNIT [BY]]
                                     keep a figure measured in this run (for the unmet list)
  spec.py tcl                        the whole spec as a Tcl dict
  spec.py stamp OUT KEY...           write the JSON of those top-level keys (dotted for one
                                     entry: runs.tran) to OUT only when it differs, so make
                                     re-runs only what reads a part that changed
  spec.py sdc                        the block SDC generated from block:
"""
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATH = os.path.join(ROOT, "spec", "sky130_ulvls.yaml")
OPS = {"<": lambda v, l: v < l, "<=": lambda v, l: v <= l, ">": lambda v, l: v > l,
       ">=": lambda v, l: v >= l, "==": lambda v, l: v == l}
_spec = None


class SpecError(ValueError):
    """A bad name asked of the spec (unknown corner, check, key)."""


def load(path=None):
    """The parsed spec (cached for the default path)."""
    global _spec
    if path is None and _spec is not None:
        return _spec
    try:
        import yaml
    except ImportError:
        sys.exit("error: Python module yaml (PyYAML) is missing: run .ci/install")
    with open(path or PATH) as fh:
        data = yaml.safe_load(fh)
    # the characterisation grid becomes Liberty index_1 / index_2, which must
    # increase; every "largest slew / load" (max_transition, max_capacitance,
    # default_max_transition) is taken with max(), never by position
    for key, vals in (data.get("characterisation") or {}).items():
        if isinstance(vals, list) and any(b <= a for a, b in zip(vals, vals[1:])):
            raise SpecError(f"characterisation.{key} {vals} does not increase (a Liberty index must)")
    if path is None:
        _spec = data
    return data


def corners(run=None):
    """{name: corner} in spec order; with run, only the corners that run uses.
    A corner is a dict: name, process (also as "model"), temp, vddh, vddl, rc, kit_liberty."""
    s = load()
    out = {}
    for c in s["corners"]:
        d = dict(c)
        d["model"] = d["process"]
        d["temp"] = float(d["temp"])
        d["vddh"], d["vddl"] = float(d["vddh"]), float(d["vddl"])
        out[d["name"]] = d
    if run is None:
        return out
    if run not in s["runs"]:
        raise SpecError(f"unknown run '{run}'; runs: {' '.join(s['runs'])}")
    sel = s["runs"][run]
    if sel == "all":
        return out
    return {n: out[n] for n in sel}


def corner(name):
    """One corner by name; SpecError naming the known ones otherwise."""
    cs = corners()
    if name not in cs:
        raise SpecError(f"unknown corner '{name}'; corners: {' '.join(cs)}")
    return cs[name]


def phases(cell=None):
    """Transient phase length (s) per process corner, a cell's own where it has one."""
    s = load()
    out = {p: float(v["phase"]) for p, v in s["processes"].items()}
    own = (s.get("cells") or {}).get(cell, {}).get("phase", {})
    out.update({p: float(v) for p, v in own.items()})
    return out


def input_voltage_range(cell):
    """(low, high) of a shifter's input_voltage_range: the lowest VDDL of the
    characterised corners up to the cell's input_voltage_max (cells:), else the
    library's (characterisation.input_voltage_max)."""
    cells = load().get("cells") or {}
    cell = cells.get(cell, {}).get("shifter", cell)      # a tile's range is its shifter's
    lo = min(c["vddl"] for c in corners("characterise").values())
    hi = cells.get(cell, {}).get("input_voltage_max", load()["characterisation"]["input_voltage_max"])
    return lo, float(hi)


def get(key):
    """A value by dotted key, e.g. "block.clock.period"."""
    v = load()
    for k in key.split("."):
        if not isinstance(v, dict) or k not in v:
            raise SpecError(f"no key '{key}' in {os.path.relpath(PATH, ROOT)}")
        v = v[k]
    return v


def tolerance(name):
    t = load()["tolerances"]
    if name not in t:
        raise SpecError(f"unknown tolerance '{name}'; tolerances: {' '.join(t)}")
    return t[name]


def _listed(v):
    return v if isinstance(v, list) else [v]


def _cells(names):
    groups = load()["groups"]
    out = []
    for n in _listed(names):
        out += groups.get(n, [n])
    return out


def rows():
    """Every limit row expanded to one dict per metric (with tolerance rows
    resolved to op "abs<=", value = the tolerance)."""
    out = []
    for r in load()["limits"]:
        for m in _listed(r["metric"]):
            d = dict(r, metric=m, checks=_listed(r["checks"]))
            if "tolerance" in r:
                t = tolerance(r["tolerance"])
                d.update(op="abs<=", value=t["value"], unit=t["unit"], kind=t["kind"])
            out.append(d)
    return out


def limits(check, cell=None, corner=None):
    """Rows of one check that apply to cell and corner (None = any)."""
    known = {c for r in rows() for c in r["checks"]}
    if check not in known:
        raise SpecError(f"unknown check '{check}'; checks with limits: {' '.join(sorted(known))}")
    out = []
    for r in rows():
        if check not in r["checks"]:
            continue
        if cell is not None and r["cells"] != "all" and cell not in _cells(r["cells"]):
            continue
        if corner is not None and r["corners"] != "all" and corner not in _listed(r["corners"]):
            continue
        out.append(r)
    return out


def passes(op, value, limit):
    """The one comparison of every gate: value op limit (abs<=: |value| <= limit).
    A missing value (None) never passes."""
    if value is None:
        return False
    if op == "abs<=":
        return abs(value) <= limit
    return OPS[op](value, limit)


def gate(row, value):
    """(ok, text) of one limit row against a measured value."""
    ok = passes(row["op"], value, row["value"])
    shown = "missing" if value is None else f"{value:.6g}"
    op = "|v| <=" if row["op"] == "abs<=" else row["op"]
    return ok, f"{row['metric']}={shown} {'' if ok else 'not '}{op} {row['value']:g} {row.get('unit', '')}".rstrip()


def step(row):
    """Size of a just-past step for a row (scripts/checks/gate_table.py), from steps: by its kind."""
    st = load()["steps"][row["kind"]]
    if "abs" in st:
        return float(st["abs"])
    if "tol" in st:
        return float(st["tol"]) * abs(row["value"])
    return max(float(st["rel"]) * abs(row["value"]), float(st.get("floor", 0)))


# ------------------------------------------------------------------ figures not yet met
UNMET = os.path.join(ROOT, "spec", "unmet.yaml")
FIGURES = os.path.join(ROOT, "build", "results", "figures")


def unmet(path=None, key="unmet"):
    """Rows of the list of figures not yet met (spec/unmet.yaml); key="unbuilt": its
    rows of promised items not built (kept apart from the figures, whose readers
    take every row of unmet: for a figure)."""
    import yaml
    with open(path or UNMET) as fh:
        return (yaml.safe_load(fh) or {}).get(key) or []


def unmet_row(check, metric, cell=None, corner=None):
    """The unmet row whose gate is this check/metric (and cell/corner, where it names them)."""
    for u in unmet():
        g = u.get("gate") or {}
        if g.get("check") == check and g.get("metric") == metric \
                and g.get("cell", cell) == cell and g.get("corner", corner) == corner:
            return u
    return None


def judge(check, row, value, cell=None, corner=None, keep=True):
    """(state, text) of a gate as a check reports it: ok / FAIL, or for a gate
    that stands on the unmet list UNMET (fails its limit: reported, not
    failed) / STALE (meets it: the row must leave the list, a failure). The
    value of a gate on the list is recorded as a figure of this run (keep)."""
    ok, text = gate(row, value)
    u = unmet_row(check, row["metric"], cell, corner)
    if u is None:
        return ("ok" if ok else "FAIL"), text
    if keep:
        record(u["figure"], value, row.get("unit", ""), check)
    if ok:
        return "STALE", f"{text}: met, so its row {u['figure']} must leave {os.path.relpath(UNMET, ROOT)}"
    return "UNMET", f"{text} (on {os.path.relpath(UNMET, ROOT)} as {u['figure']}, target {u['target']})"


def record(figure, value, unit="", by=""):
    """Keep a figure measured in this run (build/results/figures/), for the unmet list's printout."""
    os.makedirs(FIGURES, exist_ok=True)
    path = os.path.join(FIGURES, figure.replace("/", "__") + ".json")
    with open(f"{path}.{os.getpid()}.tmp", "w") as fh:
        json.dump({"figure": figure, "value": value, "unit": unit, "by": by}, fh)
    os.replace(f"{path}.{os.getpid()}.tmp", path)


def recorded(figure):
    path = os.path.join(FIGURES, figure.replace("/", "__") + ".json")
    return json.load(open(path)) if os.path.exists(path) else None


def gate_cli(check, metric, value, cell=None, corner=None, out=print, keep=True):
    """The gate command of shell and Tcl checks: every row of check/metric that
    applies, judged; returns the number of failures (UNMET is not one)."""
    if corner is not None and corner not in corners():
        raise SpecError(f"unknown corner '{corner}'; corners: {' '.join(corners())}")
    sel = [r for r in limits(check, cell, corner) if r["metric"] == metric]
    if not sel:
        raise SpecError(f"no limit of check '{check}' on metric '{metric}'"
                        f"{' for ' + cell if cell else ''} in the spec")
    try:
        v = float(value)
    except (TypeError, ValueError):
        v = None
    bad = 0
    where = " ".join(x for x in (cell, corner) if x)
    for r in sel:
        state, text = judge(check, r, v, cell, corner, keep)
        out(f"GATE {check} {where + ' ' if where else ''}{text} {state}")
        bad += state in ("FAIL", "STALE")
    return bad


def sdc():
    """The block SDC, generated from block: (units of the kit Liberty: ns, pF)."""
    b = load()["block"]
    clk = b["clock"]
    return "\n".join([
        f"# Generated by scripts/spec.py from {os.path.relpath(PATH, ROOT)} (block:); do not edit.",
        f"create_clock -name {clk['name']} -period {clk['period']} [get_ports {clk['port']}]",
        f"set_input_delay {b['input_delay']} -clock {clk['name']} [delete_from_list [all_inputs] [get_ports {clk['port']}]]",
        f"set_input_transition {b['input_transition']} [delete_from_list [all_inputs] [get_ports {clk['port']}]]",
        f"set_output_delay {b['output_delay']} -clock {clk['name']} [all_outputs]",
        f"set_load {b['output_load']} [all_outputs]",
        f"set_timing_derate -early {b['derate']['early']}",
        f"set_timing_derate -late {b['derate']['late']}",
    ]) + "\n"


def _tcl(v):
    if isinstance(v, dict):
        return "{" + " ".join(f"{_tcl(k)} {_tcl(x)}" for k, x in v.items()) + "}"
    if isinstance(v, list):
        return "{" + " ".join(_tcl(x) for x in v) + "}"
    s = str(v)
    return "{" + s + "}" if (not s or any(ch in s for ch in " {}\"[]$\\;")) else s


def main(argv):
    if not argv:
        sys.exit(__doc__)
    cmd, args = argv[0], argv[1:]
    try:
        if cmd == "corners" and len(args) <= 2:
            cs = corners(args[0] if args else None)
            if len(args) == 2 and any(args[1] not in c for c in cs.values()):
                raise SpecError(f"corner field '{args[1]}' unknown; fields: {' '.join(next(iter(cs.values())))}")
            print(" ".join(str(c[args[1]]) for c in cs.values()) if len(args) == 2 else " ".join(cs))
        elif cmd == "corner" and len(args) in (1, 2):
            c = corner(args[0])
            if len(args) == 2:
                if args[1] not in c:
                    raise SpecError(f"corner field '{args[1]}' unknown; fields: {' '.join(c)}")
                print(c[args[1]])
        elif cmd == "get" and len(args) == 1:
            v = get(args[0])
            print(" ".join(str(x) for x in v) if isinstance(v, list) else v)
        elif cmd == "gate" and len(args) >= 3:
            opt = dict(zip(args[3::2], args[4::2]))
            return 1 if gate_cli(*args[:3], cell=opt.get("--cell"), corner=opt.get("--corner")) else 0
        elif cmd == "record" and len(args) in (2, 3, 4):
            try:
                v = float(args[1])
            except ValueError:
                v = args[1]
            record(args[0], v, *args[2:])
        elif cmd == "stamp" and len(args) >= 2:
            text = json.dumps({k: get(k) for k in args[1:]}, indent=1, sort_keys=True) + "\n"
            old = open(args[0]).read() if os.path.exists(args[0]) else None
            if text != old:
                os.makedirs(os.path.dirname(os.path.abspath(args[0])), exist_ok=True)
                tmp = f"{args[0]}.{os.getpid()}.tmp"   # concurrent makes each write their own
                with open(tmp, "w") as fh:
                    fh.write(text)
                os.replace(tmp, args[0])
        elif cmd == "tcl" and not args:
            print(_tcl(load())[1:-1])   # the dict itself, not a one-element list
        elif cmd == "sdc" and not args:
            sys.stdout.write(sdc())
        else:
            sys.exit(__doc__)
    except SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
