#!/usr/bin/env python3
"""Liberty `function` and `power_down_function` against what the cell does,
simulated on its R+C netlist at the Liberty file's corner. Part of the
independent bench: its own decks through ngs.py, the Liberty read by
libread.py; nothing of the characteriser (scripts/char/) or its writer.

usage:
  lib_function.py sim <cell> <rc.spice> <schematic.spice> <corner> <out.json>
  lib_function.py check <file.lib> <simdir>       (<simdir>/<cell>__<corner>.json)
  lib_function.py case <case-dir> <liberty-dir> <simdir> <workdir>
  lib_function.py crossings <case-dir> <liberty-dir> <simdir> <build-dir> <workdir>

sim: the truth table of the cell, and what its outputs do with an input-side
  supply off. Pins and directions come from the schematic netlist (*.PININFO),
  not from any Liberty. An input named A (or a bit of bus A) swings to VDDL,
  the other inputs (SLEEP) to VDDH, as every bench of the project drives them.
  Vectors: every combination of the inputs; a bus takes the patterns of
  bus_patterns() (a constant-weight code: any two bits of the bus take
  unequal values, in both orders, on some vector) against every combination
  of the other inputs. One transient, each
  vector held one phase of the corner (spec processes/cells: phase), outputs
  sampled at its end and read as 1 / 0 / x by the spec's rows of check
  lib_function (x_high, x_low, V/VDDH). Then, a static condition, DC operating
  points of copies of the cell with VDDL off, at 0 V and floating (1 TOhm to
  VGND), each with its VDDL inputs at 0 V and floating, at every vector of
  the other inputs.
check: for every output of every cell with an output or a simulation (a bus
  bit by bit, each bit on its own pin group's attributes where the bus has
  one, as OpenSTA reads it): a simulated output missing from the Liberty, an
  output without a function, or with pg pins without a power_down_function,
  fails; the function at every simulated vector, which must tell each bit of a
  bus it names from every other bit (metric function_mismatches); for its
  `power_down_function` (an OR of supply
  literals): the output's own supply and ground (related_power_pin negated,
  related_ground_pin) must be in it, and any other supply P (VDDL) exactly
  when the output is not held with P off: P is out of it only if the function,
  with P's inputs unknown, is determined (0 or 1 whatever they are) on some
  vector of the other inputs, and the cell gives that value on every such
  vector in every P-off copy (metric power_down_mismatches).
case: the lines of a case's damages.txt (c-3, c-5), each a copy of a shipped
  Liberty file with one edit (edit()), checked against the same simulations
  with its expected verdict; every shipped file unedited must pass (the control).
crossings: the lines of case c-4's crossings.txt, each a bank's R+C netlist
  with two bits crossed, simulated and checked with its expected verdict.
"""
import itertools
import math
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


def bus_patterns(bits):
    """Patterns ({bit: 0|1}) of one bus that tell any two of its bits apart,
    in both orders, in few vectors: each bit gets its own set of w = K // 2 of
    K vectors (the smallest K with C(K, w) >= n, the sets in lexicographic
    order by bit index) and is 1 exactly in those. Two different sets of the
    same size each hold a vector the other lacks, so any two bits i != j take
    (1, 0) on some vector and (0, 1) on another: a crossing, copying, AND or OR
    of any two bits is seen; every bit takes 0 and 1. 8 bits: 5 vectors, 32
    bits: 7 (C(7, 3) = 35)."""
    n = len(bits)
    k = 2
    while math.comb(k, k // 2) < n:
        k += 1
    order = sorted(bits, key=lambda p: int(re.search(r"\[(\d+)\]$", p).group(1)))
    sets = dict(zip(order, itertools.combinations(range(k), k // 2)))
    return [{p: int(v in sets[p]) for p in bits} for v in range(k)]


def vectors(inputs):
    """Input vectors ({pin: 0|1}): every combination of the scalar inputs,
    against each bus's patterns (bus_patterns)."""
    groups = {}
    for p in inputs:
        groups.setdefault(base(p), []).append(p)
    choices = []
    for b, pins in groups.items():
        if len(pins) == 1 and pins[0] == b:
            choices.append([{b: 0}, {b: 1}])
        else:
            choices.append(bus_patterns(pins))
    return [dict(kv for d in combo for kv in d.items()) for combo in itertools.product(*choices)] or [{}]


def apart(bits, rows):
    """Pairs (i, j) of bits that no vector gives (1, 0): a check on such vectors
    could not tell a crossing of them from the cell."""
    seen = {(i, j) for r in rows for i in bits for j in bits if r.get(i) == 1 and r.get(j) == 0}
    return [(i, j) for i in bits for j in bits if i != j and (i, j) not in seen]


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
    if "VDDL" in ports:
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


def signal_pins(cg, lib):
    """{bit: (label, attrs)} of a Liberty cell's signal pins: a pin; a bus, one
    entry per bit of its bus_type (or named by a pin group inside it), the
    bus's attributes overridden by that pin group's own, as a reader of the
    Liberty takes them (OpenSTA's report_lib_cell prints a bit's own function)."""
    out = {}
    for g in cg.find("pin"):
        out[g.name] = (g.name, dict(g.attrs))
    for g in cg.find("bus"):
        subs = {p.name: p for p in g.find("pin")}
        bits = [f"{g.name}[{i}]" for i in bus_range(lib, cg, g)]
        bits += [name for name in subs if name not in bits]
        for b in bits:
            attrs = dict(g.attrs, **(subs[b].attrs if b in subs else {}))
            out[b] = (f"{g.name} (bus)" + (f" pin {b}" if b in subs else ""), attrs)
    return out


def outputs(cg, lib):
    """signal_pins() whose direction is output."""
    return {b: v for b, v in signal_pins(cg, lib).items() if v[1].get("direction") == "output"}


def bus_range(lib, cg, bus):
    """Bit indices of a bus from its bus_type (type group of the cell or library)."""
    t = bus.attrs.get("bus_type")
    for holder in (cg, lib):
        for tg in holder.find("type", t):
            lo, hi = int(tg.attrs["bit_from"]), int(tg.attrs["bit_to"])
            return range(lo, hi + 1) if lo <= hi else range(lo, hi - 1, -1)
    return range(0)


def check_cell(lib, cg, d, lib_name):
    """Lines and failure counts (function, power_down) of one Liberty cell
    against its sim. Every simulated output must be in the Liberty with a
    function; with pg pins, with a power_down_function; each bit is judged on
    the attributes a reader takes for it (outputs())."""
    out, nf, np_ = [], 0, 0
    pg = {g.name: g.attrs.get("pg_type", "") for g in cg.find("pg_pin")}
    lib_outs = outputs(cg, lib)
    judged = {}                 # (label, attribute, text) -> [bits], [failures]
    fails_f, fails_p = set(), set()

    def note(label, attr, text, bit, bad=None):
        e = judged.setdefault((label, attr, text), ([], []))
        if bit not in e[0]:
            e[0].append(bit)
        if bad:
            e[1].append(bad)
            (fails_f if attr == "function" else fails_p).add(bit)

    for b in d["outputs"]:
        if b not in lib_outs:
            note(base(b), "function", None, b, f"{b} is an output of the cell, not of the Liberty")
    for b, (label, attrs) in lib_outs.items():
        if b not in d["outputs"]:
            note(label, "function", attrs.get("function"), b, f"{b}: no such output in the simulation")
            continue
        is_bus = b != base(b)
        env_name = bit_names(b, is_bus, d["inputs"])
        if "function" not in attrs:
            note(label, "function", None, b, f"{b} has no function")
            f = None
        else:
            try:
                f = Expr(attrs["function"])
            except ValueError as e:
                note(label, "function", attrs["function"], b, str(e))
                f = None
        if f is not None:
            for row in d["vectors"]:
                env = {n: row["in"][env_name(n)] for n in f.names() if env_name(n) in row["in"]}
                missing = f.names() - set(env)
                if missing:
                    note(label, "function", attrs["function"], b, f"{b}: function names {sorted(missing)}, not inputs of the cell")
                    break
                want = str(f.value(env))
                if row["out"][b] != want:
                    note(label, "function", attrs["function"], b, f"{b}={row['out'][b]} at {row['in']} (function gives {want})")
            else:
                note(label, "function", attrs["function"], b)
            # the vectors must tell this bit's inputs from every other bit of their bus
            for n in f.names():
                bus_bits = [i for i in d["inputs"] if base(i) == base(env_name(n)) and i != base(i)]
                pairs = apart(bus_bits, [r["in"] for r in d["vectors"]]) if env_name(n) in bus_bits else []
                if pairs:
                    note(label, "function", attrs["function"], b,
                         f"the simulated vectors never give {pairs[0][0]}=1 with {pairs[0][1]}=0 "
                         f"({len(pairs)} such pairs): a crossing of them could not be seen")
                    break
        # power_down_function
        if not pg:
            continue
        if "power_down_function" not in attrs:
            note(label, "power_down_function", None, b, f"{b} has no power_down_function (the cell has pg pins)")
            continue
        pdf = attrs["power_down_function"]
        try:
            have = literals(pdf)
        except ValueError as e:
            note(label, "power_down_function", pdf, b, str(e))
            continue
        want = {"!" + attrs.get("related_power_pin", "?"), attrs.get("related_ground_pin", "?")}
        why = []
        others = [p for p, t in pg.items() if "power" in t and p != attrs.get("related_power_pin")]
        for p in others:
            if p != "VDDL" or not d["off_copies"] or f is None:
                want.add("!" + p)
                why.append(f"{p}: not simulated off, so in it")
                continue
            held, determined = True, 0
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
                why.append(f"{p}: held on {determined} determined vector(s) with {p} off, so not in it")
            else:
                want.add("!" + p)
                why.append(f"{p}: " + ("no vector where the function is determined with its inputs unknown"
                                       if not determined else "not held with it off") + ", so in it")
        if have == want:
            note(label, "power_down_function", pdf, b)
        else:
            note(label, "power_down_function", pdf, b, f"{b}: the cell gives ({'+'.join(sorted(want))}) [{'; '.join(why)}]")
    for (label, attr, text), (bits, bad) in judged.items():
        shown = f'{attr} "{text}"' if text is not None else f"no {attr}"
        out.append(f"FUNCTION {lib_name} {cg.name} {label} {shown} on {len(d['vectors'])} vectors x {len(bits)} bits: "
                   + ("ok" if not bad else "FAIL " + "; ".join(bad[:4]) + (f" (+{len(bad) - 4})" if len(bad) > 4 else "")))
    nf, np_ = len({base(b) for b in fails_f}), len({base(b) for b in fails_p})   # pins (a bus counts once)
    return out, nf, np_


def check(lib, simdir, out=print, only=None):
    """Judge every cell of the Liberty (or the cells named in only) that has an
    output or a simulation at the file's corner; rc 1 on any failure or when
    nothing was judged."""
    L = libread.read(lib)
    corner = L.name.split("__", 1)[-1] if "__" in L.name else None
    if corner not in spec.corners():
        out(f"FUNCTION {lib} FAIL: library {L.name} names no corner of the spec")
        return 1
    bad, n = 0, 0
    for cg in L.find("cell"):
        if only is not None and cg.name not in only:
            continue
        path = os.path.join(simdir, f"{cg.name}__{corner}.json")
        if not outputs(cg, L) and not os.path.isfile(path):
            continue                     # tap, fill: no output, nothing simulated
        n += 1
        if not os.path.isfile(path):
            out(f"FUNCTION {os.path.basename(lib)} {cg.name} FAIL: no simulation {path}")
            bad += 1
            continue
        lines, nf, np_ = check_cell(L, cg, json.load(open(path)), os.path.basename(lib))
        for ln in lines:
            out(ln)
        for metric, v in (("function_mismatches", nf), ("power_down_mismatches", np_)):
            for r in spec.limits("lib_function", cg.name, corner):
                if r["metric"] == metric:
                    ok, t = spec.gate(r, v)
                    out(f"GATE lib_function {cg.name} {corner} {t} {'ok' if ok else 'FAIL'}")
                    bad += not ok
    out(f"FUNCTION {os.path.basename(lib)}: {n} cells with an output, {bad} failing")
    return 1 if bad or not n else 0


# ------------------------------------------------------------------ cases c-3, c-5
def _close(text, i):
    """Index of the brace closing the one at text[i]."""
    depth = 0
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return i
        i += 1


def _group(text, kind, name, lo=0, hi=None):
    """(start of body, end of body) of group kind(name) between lo and hi."""
    hi = len(text) if hi is None else hi
    m = re.compile(rf'^\s*{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', re.M).search(text, lo, hi)
    if not m:
        raise ValueError(f"no {kind} {name}")
    return m.end(), _close(text, m.end() - 1)


def _pin(text, cell, pin):
    lo, hi = _group(text, "cell", cell)
    for kind in ("pin", "bus"):
        try:
            return _group(text, kind, pin, lo, hi)
        except ValueError:
            pass
    raise ValueError(f"no pin or bus {pin} in {cell}")


def _attr(text, lo, hi, attr):
    """Match of attr at the top level of the group body text[lo:hi]."""
    for m in re.compile(rf'^(\s*{attr}\s*:\s*)("[^"]*"|[^;]*)\s*;[ \t]*\n?', re.M).finditer(text, lo, hi):
        if text[lo:m.start()].count("{") == text[lo:m.start()].count("}"):
            return m
    raise ValueError(f"no {attr} in that group")


def edit(text, cell, pin, what):
    """The Liberty text with one edit to pin (or bus) of cell. what:
    'the <attr> line deleted' | 'pin ("X[5]") { ... } added inside bus X' |
    '<attr> "<value>" [remark]' | 'power_down_function <value>' | '<function>'."""
    lo, hi = _pin(text, cell, pin)
    m = re.fullmatch(r"the (\w+) line deleted", what)
    if m:
        am = _attr(text, lo, hi, m.group(1))
        return text[:am.start()] + "\n" + text[am.end():]
    m = re.fullmatch(r'(pin\s*\(\s*"[^"]+"\s*\)\s*\{.*\})\s+added inside bus (\w+)', what)
    if m:
        lo, hi = _group(text, "bus", m.group(2), *_group(text, "cell", cell))
        return text[:hi] + "    " + m.group(1) + "\n        " + text[hi:]
    m = re.fullmatch(r'(function|power_down_function)\s+"([^"]*)"(\s*\(.*\))?', what) \
        or re.fullmatch(r"(power_down_function)\s+(\S.*)", what)
    attr, value = (m.group(1), m.group(2)) if m else ("function", what)
    am = _attr(text, lo, hi, attr)
    return text[:am.start()] + am.group(1) + f'"{value}";\n' + text[am.end():]


def case(case_dir, libdir, simdir, work):
    """Each line of the case's damages.txt: a copy of a shipped Liberty file
    with one edit (edit()), checked against the day's simulations; the verdict
    must be the expected one. The control line: every shipped file unedited."""
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    rows, bad = [], 0
    controls = []
    tag = os.path.basename(os.path.normpath(case_dir))
    for k, line in enumerate(open(os.path.join(case_dir, "damages.txt"))):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        # file | cell | pin | edit | expected: an edit may hold "|" (or) itself
        parts = [p.strip() for p in line.split("|")]
        if len(parts) < 5 or parts[-1] not in ("PASS", "FAIL"):
            raise SystemExit(f"lib_function: bad case line '{line}'")
        f, cell, pin, want = parts[0], parts[1], parts[2], parts[-1]
        what = "|".join(parts[3:-1])
        if f.startswith("(each shipped file"):
            controls.append(want)
            continue
        pin = pin.split()[0]                 # "X (bus)" names bus X
        src = os.path.join(libdir, f)
        cp = os.path.join(work, f"d{k:02d}_{f}")
        text = open(src).read()
        new = edit(text, cell, pin, what)
        open(cp, "w").write(new)
        log = []
        rc = check(cp, simdir, out=log.append)
        got = "FAIL" if rc else "PASS"
        ok = got == want
        bad += not ok
        ev = [ln for ln in log if f" {cell} {pin}" in ln and "FAIL" in ln] or \
             [ln for ln in log if f" {cell} {pin}" in ln]
        changed = new != text
        rows.append(f"CASE {tag} {f} | {cell} {pin}: {what}{'' if changed else ' (equal to the shipped file)'} "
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
            rows.append(f"CASE {tag} {f} | unedited | expected {want} | got {got} | {'ok' if ok else 'NOT AS EXPECTED'} | "
                        + " / ".join(ln for ln in log if "FAIL" in ln)[:300])
    print("\n".join(rows))
    print(f"CASE {tag}: {len(rows) - bad} of {len(rows)} as expected")
    return 1 if bad or not rows else 0


# ------------------------------------------------------------------ case c-4
def cross(text, cell, i, j, bus="A"):
    """The netlist with the node names bus[i] and bus[j] (and every sub-node
    name starting with them) exchanged in the body of subckt cell; its
    .subckt line unchanged."""
    a, b = f"{bus}[{i}]", f"{bus}[{j}]"
    pat = re.compile(rf"(?<![\w\[\].]){re.escape(a)}|(?<![\w\[\].]){re.escape(b)}")
    out, inside, n = [], False, 0
    for ln in text.splitlines(keepends=True):
        low = ln.lower()
        if low.startswith(".subckt"):
            inside = ln.split()[1] == cell
            out.append(ln)
            continue
        if low.startswith(".ends"):
            inside = False
        if inside:
            ln, k = pat.subn(lambda m: b if m.group(0) == a else a, ln)
            n += k
        out.append(ln)
    if not n:
        raise ValueError(f"no node {a} or {b} in the body of {cell}")
    return "".join(out)


def crossings(case_dir, libdir, simdir, build, work):
    """Each line of the case's crossings.txt: the cell's R+C netlist of the
    day with two bits crossed (cross()), simulated at the line's corner, its
    Liberty function checked on it; 'none' is the day's own netlist and
    simulation. The verdict must be the expected one."""
    import concurrent.futures as cf
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    tag = os.path.basename(os.path.normpath(case_dir))
    jobs = []
    for k, line in enumerate(open(os.path.join(case_dir, "crossings.txt"))):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = [p.strip() for p in line.split("|")]
        if len(parts) != 4 or parts[3] not in ("PASS", "FAIL"):
            raise SystemExit(f"lib_function: bad case line '{line}'")
        cell, corner, bits, want = parts
        if corner not in spec.corners():
            raise SystemExit(f"lib_function: unknown corner {corner} in '{line}'")
        pair = [int(x) for x in re.findall(r"\d+", bits.split("(")[0])] if not bits.startswith("none") else []
        if len(pair) not in (0, 2):
            raise SystemExit(f"lib_function: '{bits}' names no two bits in '{line}'")
        jobs.append((k, cell, corner, pair, want))
    lib = {c: os.path.join(libdir, f) for f in os.listdir(libdir) if f.endswith(".lib")
           for c in [libread.read(os.path.join(libdir, f)).name.split("__", 1)[-1]] if "_bank__" in f}

    def one(job):
        k, cell, corner, pair, want = job
        rc_net = os.path.join(build, cell, f"{cell}_rc.spice")
        sch = os.path.join(build, cell, "xschem", f"{cell}.spice")
        d = os.path.join(work, f"l{k:02d}")
        os.makedirs(d)
        if pair:
            net = os.path.join(d, f"{cell}_rc.spice")
            open(net, "w").write(cross(open(rc_net).read(), cell, *pair))
            sim(cell, net, sch, corner, os.path.join(d, f"{cell}__{corner}.json"))
            sd = d
        else:
            sd = simdir                  # the day's netlist: the day's simulation
        log = []
        rc = check(lib[corner], sd, out=log.append, only={cell})
        got = "FAIL" if rc else "PASS"
        ev = [ln for ln in log if "FAIL" in ln] or [ln for ln in log if "function \"" in ln]
        return (want == got, f"CASE {tag} {cell} {corner} bits crossed: {' '.join(map(str, pair)) or 'none'} | expected {want} "
                f"| got {got} | {'ok' if want == got else 'NOT AS EXPECTED'} | {' / '.join(ev)[:300]}")
    # the largest netlist (bank32) first; never more ngspice runs than JOBS
    jobs.sort(key=lambda j: -os.path.getsize(os.path.join(build, j[1], f"{j[1]}_rc.spice")))
    with cf.ThreadPoolExecutor(max(1, int(os.environ.get("JOBS", "2")))) as ex:
        res = list(ex.map(one, jobs))
    for ok, row in res:
        print(row)
    bad = sum(not ok for ok, _ in res)
    print(f"CASE {tag}: {len(res) - bad} of {len(res)} as expected")
    return 1 if bad or not res else 0


def main(argv):
    if argv[:1] == ["sim"] and len(argv) == 6:
        sim(*argv[1:])
        return 0
    if argv[:1] == ["check"] and len(argv) == 3:
        return check(argv[1], argv[2])
    if argv[:1] == ["case"] and len(argv) == 5:
        return case(*argv[1:])
    if argv[:1] == ["crossings"] and len(argv) == 6:
        return crossings(*argv[1:])
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
