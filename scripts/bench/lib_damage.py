#!/usr/bin/env python3
"""Damaged copies of a Liberty file, each of which scripts/bench/lib_bench.py
check must reject (issue 14).

usage: lib_damage.py <kind> <in.lib> <out.lib> [cell [pin [table]]]

One minimal text edit in one cell (default sky130_ulvls__lsbuf_rwcm_iso_1),
in the timing / internal_power group of pin X related to `pin` (default A):
  swap_delay       cell_rise and cell_fall values swapped
  swap_transition  rise_transition and fall_transition values swapped
  swap_power       rise_power and fall_power values swapped
  swap_leakage     the values of the cell's first two leakage_power `when` states swapped
  sense            timing_sense flipped (positive_unate <-> negative_unate)
  scale2           every value of one table x 2 (default fall_power)
  scale05          every value of one table x 0.5 (default rise_transition)
  index_swap       index_1 and index_2 of one table swapped (default cell_rise)
  maxcap           X's max_capacitance replaced by the smallest load of its first table
  vrange           input_voltage_range widened by 10 % of its width (5 % at each end)
Exit 2 (one line) when the damage finds nothing to change.
"""
import re
import sys

DEFAULT_CELL = "sky130_ulvls__lsbuf_rwcm_iso_1"
KINDS = ("swap_delay", "swap_transition", "swap_power", "swap_leakage", "sense",
         "scale2", "scale05", "index_swap", "maxcap", "vrange")
PAIRS = {"swap_delay": ("timing", "cell_rise", "cell_fall"),
         "swap_transition": ("timing", "rise_transition", "fall_transition"),
         "swap_power": ("internal_power", "rise_power", "fall_power")}
TABLE = {"scale2": "fall_power", "scale05": "rise_transition", "index_swap": "cell_rise"}


class Nothing(Exception):
    """The damage found nothing to change."""


def close(text, i):
    """Index of the '}' matching the '{' at i (comments and strings skipped)."""
    depth = 0
    tok = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]', re.S)
    for m in tok.finditer(text, i):
        if m.group() == "{":
            depth += 1
        elif m.group() == "}":
            depth -= 1
            if depth == 0:
                return m.start()
    raise Nothing("unbalanced braces")


def groups(text, a, b, kind, name=None):
    """[(open, close)] of the groups `kind (name) {` directly or deeper inside text[a:b]."""
    arg = r'\s*"?%s"?\s*' % re.escape(name) if name is not None else r'[^)]*'
    out = []
    for m in re.finditer(r'\b%s\s*\(%s\)\s*\{' % (kind, arg), text[a:b]):
        o = a + m.end() - 1
        out.append((o, close(text, o)))
    return out


def one(text, span, kind, name=None, related=None):
    got = [g for g in groups(text, span[0], span[1], kind, name)
           if related is None or re.search(r'related_pin\s*:\s*"?%s"?\s*;' % re.escape(related), text[g[0]:g[1]])]
    if len(got) != 1:
        raise Nothing(f"{len(got)} {kind} groups{' ' + name if name else ''}"
                      f"{' related to ' + related if related else ''}")
    return got[0]


def attr(text, span, name):
    """(start, end) of the value of `name : value ;` or of the (...) of `name (...)`, first in span."""
    m = re.compile(r'\b%s\s*(?::\s*([^;]*?)\s*;|\(([^)]*)\))' % name, re.S).search(text, span[0], span[1])
    if not m:
        raise Nothing(f"no {name}")
    g = 1 if m.group(1) is not None else 2
    return m.start(g), m.end(g)


def nums(s):
    return [float(x) for x in re.findall(r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?", s)]


def fmt(v):
    return f"{v:.4g}"


def edit(text, edits):
    """Apply [(start, end, new)] (non-overlapping) to text."""
    for a, b, new in sorted(edits, reverse=True):
        text = text[:a] + new + text[b:]
    return text


def damage(kind, text, cell, pin, table):
    c = one(text, (0, len(text)), "cell", cell)
    x = one(text, c, "pin", "X")
    if kind in PAIRS:
        grp, k1, k2 = PAIRS[kind]
        g = one(text, x, grp, related=pin)
        s1, s2 = (attr(text, one(text, g, k), "values") for k in (k1, k2))
        v1, v2 = text[s1[0]:s1[1]], text[s2[0]:s2[1]]
        if nums(v1) == nums(v2):
            raise Nothing(f"{k1} and {k2} are equal")
        return edit(text, [(*s1, v2), (*s2, v1)])
    if kind == "swap_leakage":
        lk = groups(text, c[0], c[1], "leakage_power")
        if len(lk) < 2:
            raise Nothing(f"{len(lk)} leakage_power groups")
        s1, s2 = attr(text, lk[0], "value"), attr(text, lk[1], "value")
        v1, v2 = text[s1[0]:s1[1]], text[s2[0]:s2[1]]
        if nums(v1) == nums(v2):
            raise Nothing("the first two leakage values are equal")
        return edit(text, [(*s1, v2), (*s2, v1)])
    if kind == "sense":
        s = attr(text, one(text, x, "timing", related=pin), "timing_sense")
        flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
        if text[s[0]:s[1]] not in flip:
            raise Nothing(f"timing_sense {text[s[0]:s[1]]} has no opposite")
        return edit(text, [(*s, flip[text[s[0]:s[1]]])])
    if kind in ("scale2", "scale05", "index_swap"):
        grp = "internal_power" if "power" in table else "timing"
        t = one(text, one(text, x, grp, related=pin), table)
        if kind == "index_swap":
            i1, i2 = attr(text, t, "index_1"), attr(text, t, "index_2")
            if nums(text[i1[0]:i1[1]]) == nums(text[i2[0]:i2[1]]):
                raise Nothing("index_1 equals index_2")
            return edit(text, [(*i1, text[i2[0]:i2[1]]), (*i2, text[i1[0]:i1[1]])])
        f = 2.0 if kind == "scale2" else 0.5
        s = attr(text, t, "values")
        new = re.sub(r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?", lambda m: fmt(float(m.group()) * f), text[s[0]:s[1]])
        if nums(new) == nums(text[s[0]:s[1]]):
            raise Nothing(f"{table} is all zero")
        return edit(text, [(*s, new)])
    if kind == "maxcap":
        s = attr(text, x, "max_capacitance")
        t = one(text, x, "timing", related=pin)
        first = re.search(r'\b\w+\s*\([^)]*\)\s*\{', text[t[0] + 1:t[1]])
        small = min(nums(text[slice(*attr(text, (t[0] + 1 + first.start(), t[1]), "index_2"))]))
        if nums(text[s[0]:s[1]]) == [small]:
            raise Nothing("max_capacitance is already the smallest load")
        return edit(text, [(*s, fmt(small))])
    if kind == "vrange":
        s = attr(text, c, "input_voltage_range")
        lo, hi = nums(text[s[0]:s[1]])
        w = 0.05 * (hi - lo)
        if w == 0:
            raise Nothing("input_voltage_range has no width")
        return edit(text, [(*s, f"{fmt(lo - w)}, {fmt(hi + w)}")])
    raise Nothing(f"unknown kind {kind}; kinds: {' '.join(KINDS)}")


def main(argv):
    if len(argv) < 3 or argv[0] not in KINDS:
        sys.exit(__doc__)
    kind, src, dst = argv[:3]
    cell = argv[3] if len(argv) > 3 else DEFAULT_CELL
    pin = argv[4] if len(argv) > 4 else "A"
    table = argv[5] if len(argv) > 5 else TABLE.get(kind)
    text = open(src).read()
    try:
        new = damage(kind, text, cell, pin, table)
    except Nothing as e:
        print(f"lib_damage {kind}: nothing to change in {cell} ({pin}) of {src}: {e}", file=sys.stderr)
        return 2
    if new == text:
        print(f"lib_damage {kind}: nothing changed in {cell} ({pin}) of {src}", file=sys.stderr)
        return 2
    with open(dst, "w") as fh:
        fh.write(new)
    print(f"lib_damage {kind}: {cell} ({pin}{', ' + table if table else ''}) -> {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
