"""A Liberty reader written for the independent bench (scripts/bench/): it
shares no code with the writer (scripts/char/libfmt.py), so a formatting slip
cannot hide in both.

read(path) -> Group: the library group. A Group has .kind ("library", "cell",
"pin", "timing", ...), .name (its first argument, or ""), .attrs ({name:
value} of simple attributes "name : value ;", values unquoted), .complex
({name: [arguments, ...]} of complex attributes "name (a, b) ;", each a list of
argument strings, repeated ones appended as a list of lists under the same
name) and .groups (child groups, in file order).
"""
import re

PREFIX = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def unit(text, base):
    """SI factor of a Liberty unit such as "1ns" or "1pf": base "s", "f", "V" or "W"."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([A-Za-z]*?)(%s)\s*" % base, text, re.I)
    if not m or m.group(2).lower() not in PREFIX:
        raise ValueError(f"unit {text!r} is not a multiple of {base}")
    return float(m.group(1) or 1) * PREFIX[m.group(2).lower()]


def units(lib):
    """SI factors of a library's units: t (time), v (voltage), c (capacitance),
    p (leakage power), e (internal energy: capacitance x voltage^2)."""
    u = dict(t=unit(lib.attrs["time_unit"], "s"), v=unit(lib.attrs["voltage_unit"], "V"),
             c=unit("".join(lib.complex["capacitive_load_unit"][0]), "f"),
             p=unit(lib.attrs["leakage_power_unit"], "W"))
    u["e"] = u["c"] * u["v"] ** 2
    return u

_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:\\.|[^"\\])*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.name = args[0] if args else ""
        self.attrs, self.complex, self.groups = {}, {}, []

    def find(self, kind, name=None):
        """Child groups of a kind (and name)."""
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        got = self.find(kind, name)
        if len(got) != 1:
            raise KeyError(f"{self.kind} {self.name}: {len(got)} {kind} groups named {name!r}")
        return got[0]

    def num(self, attr):
        return float(self.attrs[attr])

    def table(self):
        """(index_1, index_2, rows) of a table group (values as rows of floats)."""
        def floats(args):
            return [float(x) for a in args for x in a.replace("\\", " ").split(",") if x.strip()]
        i1 = floats(self.complex["index_1"][0])
        i2 = floats(self.complex["index_2"][0]) if "index_2" in self.complex else [0.0]
        vals = [floats([a]) for a in self.complex["values"][0]]
        if len(vals) == 1 and len(i1) > 1:          # a single row written as one string
            flat = vals[0]
            vals = [flat[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
        if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
            raise ValueError(f"{self.kind} {self.name}: {len(vals)} rows for {len(i1)} x {len(i2)} indices")
        return i1, i2, vals


def _tokens(text):
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise ValueError(f"Liberty: cannot read at {text[pos:pos + 40]!r}")
            return
        pos = m.end()
        if m.group(1) or m.group(4):       # comment, line continuation
            continue
        if m.group(2):
            yield ("str", m.group(2)[1:-1])
        elif m.group(3):
            yield ("punct", m.group(3))
        elif m.group(5):
            yield ("word", m.group(5))


def read(path):
    toks = list(_tokens(open(path).read()))
    pos = 0

    def value(i):
        return toks[i][1]

    def statement(parent):
        nonlocal pos
        name = value(pos)
        pos += 1
        kind, p = toks[pos]
        if p == ":":                       # simple attribute: name : value ;
            pos += 1
            parts = []
            while toks[pos][1] != ";":
                parts.append(value(pos))
                pos += 1
            pos += 1
            parent.attrs[name] = " ".join(parts)
            return
        if p != "(":
            raise ValueError(f"Liberty: '{name}' followed by {p!r}")
        pos += 1
        args, cur = [], []
        while toks[pos][1] != ")":
            if toks[pos] == ("punct", ","):
                args.append(" ".join(cur))
                cur = []
            else:
                cur.append(value(pos))
            pos += 1
        if cur or args:
            args.append(" ".join(cur))
        pos += 1
        if pos < len(toks) and toks[pos] == ("punct", "{"):
            pos += 1
            g = Group(name, args)
            while toks[pos] != ("punct", "}"):
                statement(g)
            pos += 1
            if parent is not None:
                parent.groups.append(g)
            return g
        if pos < len(toks) and toks[pos] == ("punct", ";"):
            pos += 1
        parent.complex.setdefault(name, []).append(args)

    top = statement(None)
    if not isinstance(top, Group) or top.kind != "library":
        raise ValueError(f"{path}: no library group")
    return top
