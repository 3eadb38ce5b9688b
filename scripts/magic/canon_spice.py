#!/usr/bin/env python3
"""Put a Magic-extracted SPICE netlist in a canonical form.

ext2spice writes the parasitic capacitors in an order that changes from run to
run (same elements, different order). ngspice's result then moves in the 4th
digit, and the Liberty characterised from it would not be reproducible. Inside
each .subckt the R and C lines are sorted by their nodes and value and renumbered
(R0.., C0..); devices and everything else keep their place. That is all a leaf
cell needs: its extraction is otherwise the same from run to run.

With --macro (the flattened tiles and the macro): Magic extracts a flattened
macro in an order that follows memory addresses, so from one run (or folder,
or environment) to the next the devices come in another order, the sub-nodes
extresist splits a net into (<net>.t<k>, <net>.n<k>) get other numbers, and a
capacitor's two nodes come either way round; the simulation of the same
circuit then moves in its 4th digit (measured: 0.08 % on a bank transition).
So every sub-node is renamed from what it connects to (colour refinement on
the netlist's graph: a node's colour is its net, then repeatedly the colours
of the elements and nodes around it; the sub-nodes of a net are numbered in
the order of their final colours), each two-terminal element's nodes are
sorted, and the devices are sorted and renumbered too (X0..).
usage: canon_spice.py [--macro] <netlist.spice>   (rewritten in place)
"""
import hashlib
import os
import re
import sys

SUB = re.compile(r"^(.*)\.([tn])(\d+)$")


def canon(lines):
    out, block = [], []

    def flush():
        if not block:
            return
        for kind in ("R", "C"):
            el = sorted((l.split() for l in block if l[0].upper() == kind),
                        key=lambda t: (t[1], t[2], t[3:]))
            for i, t in enumerate(el):
                out.append(" ".join([f"{kind}{i}"] + t[1:]) + "\n")
        block.clear()

    for l in lines:
        # single-line R/C elements (no continuation follows them in ext2spice output)
        if l[:1].upper() in ("R", "C") and len(l.split()) >= 4:
            block.append(l)
            continue
        flush()
        out.append(l)
    flush()
    return out


def value(v):
    """An R or C value to 4 significant digits (its unit suffix kept): Magic sums
    a flattened macro's capacitances in another order from run to run and the
    last printed digit moves (24.39788f / 24.39787f); far below the extraction's
    own accuracy."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        return v
    x = float(f"{float(m.group(1)):.4g}")
    return f"{x:g}{m.group(2)}"


def digest(*parts):
    return hashlib.sha1(repr(parts).encode()).hexdigest()[:16]


def canon_macro(lines):
    """Canonical form of one flattened macro: sub-nodes renamed by colour refinement,
    devices, resistors and capacitors sorted (nodes of R and C in order) and renumbered."""
    text = "".join(lines).replace("\n+", " ")
    head, body, tail = [], [], []
    state = 0
    for l in text.splitlines():
        t = l.split()
        if state == 0:
            head.append(l)
            state = 1 if t and t[0].lower() == ".subckt" else 0
        elif state == 1 and t and t[0].lower() == ".ends":
            tail.append(l)
            state = 2
        elif state == 1:
            if t and t[0][0].upper() in "XRC":
                body.append(t)
            elif t:
                sys.exit(f"canon_spice --macro: unexpected line in the subcircuit: {l[:80]}")
        else:
            tail.append(l)
    if state != 2:
        sys.exit("canon_spice --macro: no complete .subckt")
    # elements: (kind, tag, [nodes]); a device's nodes keep their roles (d g s b)
    els = []
    for t in body:
        k = t[0][0].upper()
        if k == "X":
            nodes = [x for x in t[1:] if "=" not in x][:-1]
            model = [x for x in t[1:] if "=" not in x][-1]
            els.append(("X", " ".join([model] + [x for x in t[1:] if "=" in x]), nodes))
        else:
            els.append((k, value(t[3]), t[1:3]))
    around = {}
    for i, (k, tag, nodes) in enumerate(els):
        for r, n in enumerate(nodes):
            around.setdefault(n, []).append((i, r))
    colour = {n: (SUB.match(n).group(1) + "." + SUB.match(n).group(2) if SUB.match(n) else n) for n in around}
    ncol = len(set(colour.values()))
    for _ in range(len(around)):
        new = {}
        for n, refs in around.items():
            sig = []
            for i, r in refs:
                k, tag, nodes = els[i]
                if k == "X":    # the element's other terminals by role
                    sig.append((k, tag, r, tuple(colour[m] for m in nodes)))
                else:           # a two-terminal element: the other end
                    sig.append((k, tag, colour[nodes[1 - r]]))
            new[n] = digest(colour[n], sorted(sig))
        m = len(set(new.values()))
        colour = new
        if m == ncol:
            break
        ncol = m
    # number each net's sub-nodes (t and n apart) in the order of their colours
    rename, groups = {}, {}
    for n in around:
        s = SUB.match(n)
        if s:
            groups.setdefault((s.group(1), s.group(2)), []).append(n)
        else:
            rename[n] = n
    for (base, letter), ns in groups.items():
        for k, n in enumerate(sorted(ns, key=lambda x: colour[x])):
            rename[n] = f"{base}.{letter}{k}"
    dev, res, cap = [], [], []
    for k, tag, nodes in els:
        nn = [rename[n] for n in nodes]
        if k == "X":
            model, *params = tag.split()
            dev.append((nn, model, params))
        else:
            (res if k == "R" else cap).append((sorted(nn), tag))
    dev.sort()
    res.sort()
    cap.sort()
    out = head
    out += [" ".join([f"X{i}"] + nn + [model] + params) for i, (nn, model, params) in enumerate(dev)]
    out += [" ".join([f"R{i}"] + nn + [tag]) for i, (nn, tag) in enumerate(res)]
    out += [" ".join([f"C{i}"] + nn + [tag]) for i, (nn, tag) in enumerate(cap)]
    return [l + "\n" for l in out + tail]


def main():
    args = sys.argv[1:]
    macro = args[:1] == ["--macro"]
    args = args[1:] if macro else args
    if len(args) != 1 or not os.path.isfile(args[0]):
        sys.exit("usage: canon_spice.py [--macro] <netlist.spice>")
    p = args[0]
    lines = open(p).readlines()
    if macro:
        new = canon_macro(lines)
    else:
        if any(l.startswith("+") for i, l in enumerate(lines) if i and lines[i - 1][:1].upper() in "RC"):
            sys.exit(f"{p}: an R/C element continues on a '+' line; not canonicalised")
        new = canon(lines)
    tmp = p + ".tmp"
    with open(tmp, "w") as fh:
        fh.writelines(new)
    os.replace(tmp, p)


if __name__ == "__main__":
    main()
