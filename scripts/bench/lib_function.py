#!/usr/bin/env python3
"""Liberty `function` and `power_down_function` against what the cell does,
simulated on its R+C netlist at the Liberty file's corner. Part of the
independent bench: its own decks through ngs.py, the Liberty read by
libread.py; nothing of the characteriser (scripts/char/) or its writer.

usage:
  lib_function.py sim <cell> <rc.spice> <schematic.spice> <corner> <out.json>
  lib_function.py check <file.lib> <simdir>       (<simdir>/<cell>__<corner>.json)
  lib_function.py case <case-dir> <liberty-dir> <simdir> <workdir>

sim: the truth table of the cell, and what its outputs do with an input-side
  supply off. Pins and directions come from the schematic netlist (*.PININFO),
  not from any Liberty. An input named A (or a bit of bus A) swings to VDDL,
  the other inputs (SLEEP) to VDDH, as every bench of the project drives them.
  Vectors: every combination of the inputs; with a bus, each bus takes the
  patterns "even bits 1" and "odd bits 1" (every bit both ways, neighbours
  opposite) against every combination of the other inputs. One transient, each
  vector held one phase of the corner (spec processes/cells: phase), outputs
  sampled at its end and read as 1 / 0 / x by the spec's rows of check
  lib_function (x_high, x_low, V/VDDH). Then, a static condition, DC operating
  points of copies of the cell with VDDL off, at 0 V and floating (1 TOhm to
  VGND), each with its VDDL inputs at 0 V and floating, at every vector of
  the other inputs.
check: for every output pin (or bus, bit by bit) of every cell with a
  `function`: the function at every simulated vector (metric
  function_mismatches); for its `power_down_function` (an OR of supply
  literals): the output's own supply and ground (related_power_pin negated,
  related_ground_pin) must be in it, and any other supply P (VDDL) exactly
  when the output is not held with P off: P is out of it only if the function,
  with P's inputs unknown, is determined (0 or 1 whatever they are) on some
  vector of the other inputs, and the cell gives that value on every such
  vector in every P-off copy (metric power_down_mismatches).
case: the lines of case c-3's damages.txt, each a copy of a shipped Liberty
  file with one pin's function (or power_down_function) replaced, checked
  against the same simulations with its expected verdict; every shipped file
  unedited must pass (the control).
"""
import itertools
import json
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import libread  # noqa: E402
import ngs  # noqa: E402
from ngs import spec  # noqa: E402

TOFF = 1e12           # Ohm: a floating node's path to VGND
EDGE = 10e-9          # s: input edge between vectors


# ------------------------------------------------------------------ Liberty boolean functions
class Expr:
    """A Liberty boolean function: ! and ' (not), ^ (xor), & * and a space
    (and), + and | (or), parentheses, 0 and 1."""
    TOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(\S))")

    def __init__(self, text):
        self.text = text
        toks = []
        pos = 0
        text = text.strip()
        while pos < len(text):
            m = self.TOK.match(text, pos)
            if not m:
                break
            toks.append(("id", m.group(1)) if m.group(1) else ("const", int(m.group(2))) if m.group(2)
                        else ("op", m.group(3)))
            pos = m.end()
        self.toks, self.i = toks, 0
        self.tree = self._or()
        if self.i != len(self.toks):
            raise ValueError(f"function {self.text!r}: unexpected {self.toks[self.i][1]!r}")

    def _peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "+"), ("op", "|")):
            self.i += 1
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            k, v = self._peek()
            if (k, v) in (("op", "&"), ("op", "*")):
                self.i += 1
            elif k in ("id", "const") or (k, v) in (("op", "("), ("op", "!")):
                pass                                     # juxtaposition: and
            else:
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._not()
        while self._peek() == ("op", "^"):
            self.i += 1
            node = ("xor", node, self._not())
        return node

    def _not(self):
        if self._peek() == ("op", "!"):
            self.i += 1
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("op", "'"):
            self.i += 1
            node = ("not", node)
        return node

    def _atom(self):
        k, v = self._peek()
        self.i += 1
        if k == "id":
            return ("var", v)
        if k == "const":
            return ("const", v)
        if (k, v) == ("op", "("):
            node = self._or()
            if self._peek() != ("op", ")"):
                raise ValueError(f"function {self.text!r}: missing )")
            self.i += 1
            return node
        raise ValueError(f"function {self.text!r}: unexpected {v!r}")

    def names(self, node=None):
        node = node or self.tree
        if node[0] == "var":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.names(n) for n in node[1:]))

    def value(self, env, node=None):
        node = node or self.tree
        op = node[0]
        if op == "var":
            if node[1] not in env:
                raise KeyError(node[1])
            return env[node[1]]
        if op == "const":
            return node[1]
        if op == "not":
            return 1 - self.value(env, node[1])
        a, b = self.value(env, node[1]), self.value(env, node[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[op]

    def value3(self, env, unknown):
        """0 or 1 when the value is the same whatever the unknown names are, else None."""
        vals = {self.value(dict(env, **dict(zip(unknown, bits))))
                for bits in itertools.product((0, 1), repeat=len(unknown))}
        return vals.pop() if len(vals) == 1 else None


# ------------------------------------------------------------------ sim
def pininfo(sch, cell):
    """[(pin, direction)] of the schematic netlist's *.PININFO of cell, buses
    expanded MSB first (A[7:0] -> A[7] .. A[0])."""
    text = open(sch).read()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?\n(\*\.PININFO[^\n]*)", text, re.M | re.I | re.S)
    if not m:
        raise SystemExit(f"lib_function: no *.PININFO of {cell} in {sch}")
    out = []
    for item in m.group(1).split()[1:]:
        name, d = item.rsplit(":", 1)
        b = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        if b:
            hi, lo = int(b.group(2)), int(b.group(3))
            step = -1 if hi >= lo else 1
            out += [(f"{b.group(1)}[{i}]", d) for i in range(hi, lo + step, step)]
        else:
            out.append((name, d))
    return out


def base(pin):
    return re.sub(r"\[\d+\]$", "", pin)


def vectors(inputs):
    """Input vectors ({pin: 0|1}): all combinations, a bus by its two alternating patterns."""
    groups = {}
    for p in inputs:
        groups.setdefault(base(p), []).append(p)
    choices = []
    for b, pins in groups.items():
        if len(pins) == 1 and pins[0] == b:
            choices.append([{b: 0}, {b: 1}])
        else:
            bit = lambda p: int(re.search(r"\[(\d+)\]$", p).group(1))   # noqa: E731
            choices.append([{p: int(bit(p) % 2 == k) for p in pins} for k in (0, 1)])
    return [dict(kv for d in combo for kv in d.items()) for combo in itertools.product(*choices)] or [{}]


def sim(cell, rc, sch, corner, out):
    c = spec.corner(corner)
    vh, vl = c["vddh"], c["vddl"]
    ph = spec.phases(cell)[c["process"]]
    pins = pininfo(sch, cell)
    ports = ngs.ports(rc, cell)
    if sorted(ports) != sorted(p for p, _ in pins):
        raise SystemExit(f"lib_function: ports of {cell} differ: netlist {ports}, schematic {[p for p, _ in pins]}")
    ins = [p for p, d in pins if d == "I"]
    outs = [p for p, d in pins if d == "O"]
    low = [p for p in ins if base(p) == "A"]            # VDDL-domain inputs
    vecs = vectors(ins)
    other = [p for p in ins if p not in low]
    offvecs = vectors(other)                            # vectors of the supply-off copies
    lines = [f"* lib_function: {cell} at {corner}, {len(vecs)} vectors, phase {ph:g} s", ngs.header(corner, [rc]).rstrip(),
             f"VH vh 0 {vh}", f"VL vl 0 {vl}"]
    tstop = len(vecs) * ph
    for p in ins:
        hi = vl if p in low else vh
        pts = ["0", f"{hi if vecs[0][p] else 0}"]
        for i, v in enumerate(vecs):
            lvl = hi if v[p] else 0
            pts += [f"{i * ph + (EDGE if i else 0):.9g}", f"{lvl}", f"{(i + 1) * ph:.9g}", f"{lvl}"]
        lines.append(f"VIN{len(lines)} in_{node(p)} 0 PWL({' '.join(pts[2:])})")

    def inst(name, conn_low, vddl):
        conn = []
        for p in ports:
            if p in low:
                conn.append(conn_low(p))
            elif p in ins:
                conn.append(f"in_{node(p)}")
            elif p in outs:
                conn.append(f"{name}_{node(p)}")
            else:
                conn.append({"VDDL": vddl, "VPWR": "vh", "VGND": "0", "VPB": "vh", "VNB": "0"}[p])
        return f"X{name} {' '.join(conn)} {cell}"
    lines.append(inst("on", lambda p: f"in_{node(p)}", "vl"))
    lines += [f"Con_{node(o)} on_{node(o)} 0 1f" for o in outs]
    lines += [".control", f"tran {min(ph / 200, 1e-6):.3g} {tstop:.9g} 0 {min(ph / 50, 2e-6):.3g}"]
    for i in range(len(vecs)):
        t = (i + 1) * ph - ph / 100
        lines += [f"meas tran s_on_{i}_{node(o)} find v(on_{node(o)}) at={t:.9g}" for o in outs]
    lines += [".endc", ".end"]
    run_dir = os.path.join(os.path.dirname(os.path.abspath(out)), f"{cell}__{corner}")
    res = ngs.run("\n".join(lines) + "\n", os.path.join(run_dir, "truth.spice"))
    # VDDL off: DC operating points of four copies (VDDL at 0 V / floating, its
    # inputs at 0 V / floating), at every vector of the other inputs
    offs = []
    if low:
        lines = [f"* lib_function: {cell} at {corner}, VDDL off", ngs.header(corner, [rc]).rstrip(), f"VH vh 0 {vh}"]
        lines += [f"VIN_{node(p)} in_{node(p)} 0 {vh if offvecs[0][p] else 0}" for p in other]
        for sup in ("zero", "float"):
            for inp in ("zero", "float"):
                name = f"off_{sup}_{inp}"
                offs.append(name)
                lines.append(f"R{name}_vddl {name}_vddl 0 {TOFF:g}" if sup == "float" else f"V{name}_vddl {name}_vddl 0 0")
                for p in low:
                    lines.append(f"R{name}_{node(p)} {name}_in_{node(p)} 0 {TOFF:g}" if inp == "float"
                                 else f"V{name}_{node(p)} {name}_in_{node(p)} 0 0")
                lines.append(inst(name, lambda p, n=name: f"{n}_in_{node(p)}", f"{name}_vddl"))
        lines.append(".control")
        for i, v in enumerate(offvecs):
            lines += [f"alter VIN_{node(p)} dc = {vh if v[p] else 0}" for p in other]
            lines.append("op")
            for name in offs:
                for o in outs:
                    lines += [f"let o_{name}_{i}_{node(o)} = v({name}_{node(o)})", f"print o_{name}_{i}_{node(o)}"]
        lines += [".endc", ".end"]
        res.update(ngs.run("\n".join(lines) + "\n", os.path.join(run_dir, "vddl_off.spice")))
    lv = {r["metric"]: r for r in spec.limits("lib_function", cell, corner)}

    def level(v):
        rel = None if v is None else v / vh
        return "1" if spec.gate(lv["x_high"], rel)[0] else "0" if spec.gate(lv["x_low"], rel)[0] else "x"
    table = []
    for i, v in enumerate(vecs):
        row = {"in": v, "out": {}, "volts": {}, "off": {}}
        k = offvecs.index({p: v[p] for p in other})
        for o in outs:
            x = res.get(f"s_on_{i}_{node(o)}".lower())
            row["out"][o], row["volts"][o] = level(x), x
            for name in offs:
                row["off"].setdefault(name, {})[o] = level(res.get(f"o_{name}_{k}_{node(o)}".lower()))
        table.append(row)
    data = {"cell": cell, "corner": corner, "inputs": ins, "outputs": outs, "vddl_inputs": low,
            "other_inputs": other, "phase": ph, "vectors": table, "off_copies": offs,
            "off_vectors": len(offvecs)}
    tmp = out + ".tmp"
    with open(tmp, "w") as fh:
        json.dump(data, fh, indent=1)
    os.replace(tmp, out)
    print(f"FUNCSIM {cell} {corner}: {len(vecs)} vectors, {len(outs)} outputs, {len(offs)} VDDL-off copies -> {out}")


def node(p):
    return re.sub(r"[\[\]]", "_", p).strip("_").lower()


# ------------------------------------------------------------------ check
def literals(text):
    """The set of literals of an OR of supply literals ("(!VDDL+!VPWR+VGND)")."""
    t = text.strip()
    while t.startswith("(") and t.endswith(")"):
        t = t[1:-1].strip()
    lits = {x.strip().replace(" ", "") for x in re.split(r"[+|]", t)}
    if not all(re.fullmatch(r"!?\w+", x) for x in lits):
        raise ValueError(f"power_down_function {text!r} is not an OR of supply literals")
    return lits


def bit_names(bit, is_bus, inputs):
    """Name map of a function for one bit of a bus output: a bus input names
    its bit of the same index (X[i] = f(A[i], SLEEP)); a scalar stays."""
    idx = re.search(r"(\[\d+\])$", bit)
    if not is_bus or not idx:
        return lambda n: n
    return lambda n: n + idx.group(1) if n + idx.group(1) in inputs else n


def check_cell(cg, d, lib_name):
    """Lines and failure counts (function, power_down) of one Liberty cell against its sim."""
    out, nf, np_ = [], 0, 0
    pg = {g.name: g.attrs.get("pg_type", "") for g in cg.find("pg_pin")}
    groups = [(g, False) for g in cg.find("pin")] + [(g, True) for g in cg.find("bus")]
    for g, is_bus in groups:
        if g.attrs.get("direction") != "output" or "function" not in g.attrs:
            continue
        name = g.name
        try:
            f = Expr(g.attrs["function"])
        except ValueError as e:
            out.append(f"FUNCTION {lib_name} {cg.name} {name} FAIL {e}")
            nf += 1
            continue
        bits = [o for o in d["outputs"] if base(o) == name] if is_bus else [name]
        if not bits or any(b not in d["outputs"] for b in bits):
            out.append(f"FUNCTION {lib_name} {cg.name} {name} FAIL: no simulated output {name}")
            nf += 1
            continue
        bad = []
        for b in bits:
            env_name = bit_names(b, is_bus, d["inputs"])
            for row in d["vectors"]:
                env = {n: row["in"][env_name(n)] for n in f.names() if env_name(n) in row["in"]}
                missing = f.names() - set(env)
                if missing:
                    bad.append(f"{b}: function names {sorted(missing)}, not inputs of the cell")
                    break
                want = str(f.value(env))
                if row["out"][b] != want:
                    bad.append(f"{b}={row['out'][b]} at {row['in']} (function gives {want})")
        nf += bool(bad)
        out.append(f"FUNCTION {lib_name} {cg.name} {name} function \"{g.attrs['function']}\" on "
                   f"{len(d['vectors'])} vectors x {len(bits)} bits: "
                   + ("ok" if not bad else "FAIL " + "; ".join(bad[:4]) + (f" (+{len(bad) - 4})" if len(bad) > 4 else "")))
        # power_down_function
        if "power_down_function" not in g.attrs:
            continue
        pdf = g.attrs["power_down_function"]
        try:
            have = literals(pdf)
        except ValueError as e:
            out.append(f"FUNCTION {lib_name} {cg.name} {name} FAIL {e}")
            np_ += 1
            continue
        want = {"!" + g.attrs.get("related_power_pin", "?"), g.attrs.get("related_ground_pin", "?")}
        why = []
        others = [p for p, t in pg.items() if "power" in t and p != g.attrs.get("related_power_pin")]
        for p in others:
            if p != "VDDL" or not d["off_copies"]:
                want.add("!" + p)
                why.append(f"{p}: not simulated off, so in it")
                continue
            held, determined = True, 0
            for b in bits:
                env_name = bit_names(b, is_bus, d["inputs"])
                unknown = [n for n in f.names() if env_name(n) in d["vddl_inputs"]]
                for row in d["vectors"]:
                    env = {n: row["in"][env_name(n)] for n in f.names() if n not in unknown}
                    v = f.value3(env, unknown)
                    if v is None:
                        continue
                    determined += 1
                    for copy, vals in row["off"].items():
                        if vals[b] != str(v):
                            held = False
            if determined and held:
                why.append(f"{p}: X held on {determined} determined vector(s) with {p} off, so not in it")
            else:
                want.add("!" + p)
                why.append(f"{p}: " + ("no vector where the function is determined with its inputs unknown"
                                       if not determined else "X not held with it off") + ", so in it")
        ok = have == want
        np_ += not ok
        out.append(f"FUNCTION {lib_name} {cg.name} {name} power_down_function \"{pdf}\": "
                   + ("ok" if ok else f"FAIL: the cell gives ({'+'.join(sorted(want))})") + f" [{'; '.join(why)}]")
    return out, nf, np_


def check(lib, simdir, out=print):
    L = libread.read(lib)
    corner = L.name.split("__", 1)[-1] if "__" in L.name else None
    if corner not in spec.corners():
        out(f"FUNCTION {lib} FAIL: library {L.name} names no corner of the spec")
        return 1
    bad, n = 0, 0
    for cg in L.find("cell"):
        if not any("function" in g.attrs for g in cg.find("pin") + cg.find("bus")):
            continue
        n += 1
        path = os.path.join(simdir, f"{cg.name}__{corner}.json")
        if not os.path.isfile(path):
            out(f"FUNCTION {os.path.basename(lib)} {cg.name} FAIL: no simulation {path}")
            bad += 1
            continue
        lines, nf, np_ = check_cell(cg, json.load(open(path)), os.path.basename(lib))
        for ln in lines:
            out(ln)
        for metric, v in (("function_mismatches", nf), ("power_down_mismatches", np_)):
            for r in spec.limits("lib_function", cg.name, corner):
                if r["metric"] == metric:
                    ok, t = spec.gate(r, v)
                    out(f"GATE lib_function {cg.name} {corner} {t} {'ok' if ok else 'FAIL'}")
                    bad += not ok
    out(f"FUNCTION {os.path.basename(lib)}: {n} cells with a function, {bad} failing")
    return 1 if bad or not n else 0


# ------------------------------------------------------------------ case c-3
def edit(text, cell, pin, attr, value):
    """The Liberty text with attr of pin (or bus) of cell set to value (one edit)."""
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not m:
        raise ValueError(f"no cell {cell}")
    depth, i = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            break
        i += 1
    body = text[m.end():i]
    pm = re.search(rf'^\s*(pin|bus)\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*\{{', body, re.M)
    if not pm:
        raise ValueError(f"no pin {pin} in {cell}")
    am = re.compile(rf'(^\s*{attr}\s*:\s*)"[^"]*"', re.M).search(body, pm.end())
    if not am:
        raise ValueError(f"no {attr} on {cell} {pin}")
    new = body[:am.start()] + am.group(1) + f'"{value}"' + body[am.end():]
    return text[:m.end()] + new + text[i:]


def case(case_dir, libdir, simdir, work):
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    rows, bad = [], 0
    controls = []
    for k, line in enumerate(open(os.path.join(case_dir, "damages.txt"))):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        # file | cell | pin | function | expected: the function may hold "|" (or) itself
        parts = [p.strip() for p in line.split("|")]
        if len(parts) < 5 or parts[-1] not in ("PASS", "FAIL"):
            raise SystemExit(f"lib_function: bad case line '{line}'")
        f, cell, pin, want = parts[0], parts[1], parts[2], parts[-1]
        what = "|".join(parts[3:-1])
        if f.startswith("(each shipped file"):
            controls.append(want)
            continue
        attr, value = ("power_down_function", what.split(None, 1)[1]) if what.startswith("power_down_function ") \
            else ("function", what)
        src = os.path.join(libdir, f)
        cp = os.path.join(work, f"d{k:02d}_{f}")
        text = open(src).read()
        new = edit(text, cell, pin, attr, value)
        open(cp, "w").write(new)
        log = []
        rc = check(cp, simdir, out=log.append)
        got = "FAIL" if rc else "PASS"
        ok = got == want
        bad += not ok
        ev = [l for l in log if f" {cell} {pin} " in l and (attr in l or attr == "function")]
        changed = new != text
        rows.append(f"CASE c-3 {f} | {cell} {pin} {attr} \"{value}\"{'' if changed else ' (equal to the shipped value)'} "
                    f"| expected {want} | got {got} | {'ok' if ok else 'NOT AS EXPECTED'} | {' / '.join(ev)[:300]}")
    for want in controls:
        for f in sorted(os.listdir(libdir)):
            if not f.endswith(".lib"):
                continue
            log = []
            rc = check(os.path.join(libdir, f), simdir, out=log.append)
            got = "FAIL" if rc else "PASS"
            ok = got == want
            bad += not ok
            rows.append(f"CASE c-3 {f} | unedited | expected {want} | got {got} | {'ok' if ok else 'NOT AS EXPECTED'} | "
                        + " / ".join(l for l in log if "FAIL" in l)[:300])
    print("\n".join(rows))
    print(f"CASE c-3: {len(rows) - bad} of {len(rows)} as expected")
    return 1 if bad else 0


def main(argv):
    if argv[:1] == ["sim"] and len(argv) == 6:
        sim(*argv[1:])
        return 0
    if argv[:1] == ["check"] and len(argv) == 3:
        return check(argv[1], argv[2])
    if argv[:1] == ["case"] and len(argv) == 5:
        return case(*argv[1:])
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
