#!/usr/bin/env python3
"""Characterise a bank macro (bank8, bank8_iso, bank32) on its own Magic R+C
netlist, one part at a time.

usage: bank_char.py <bank> <rc.spice> <corner> <part> <out.json>
  part  leak   DC operating points: supply power with every A = 0 and every
               A = 1 (and, on a bank with SLEEP, both again with SLEEP = 1),
               and with only the characterised bits at 1 (the state each arc
               switches to), for the internal energy of the arcs
        a<i>   the A -> X arcs at input slew i of the spec's grid
        s<i>   the SLEEP -> X arcs at SLEEP slew i (banks with SLEEP)
Numbers in SI units, rounded to char_cell.SIG digits (char_cell.r); bank_lib.py assembles
the parts of every bank and corner into the bank Liberty.

Why the bank has its own tables: its bits are lsbuf_rwcm_1 (or _iso_1)
leaves, but each X is routed on met2/met3 to the macro edge over the leaf's
node A (NA). That route raises the X-NA coupling from 0.048 fF (leaf alone)
to 0.060 fF, and in these shifters that coupling is a positive feedback that
sets the output edge: the leaf's X transitions are 7-14 % slower than the
tile's (cells/sky130_ulvls__bank32/DESIGN.md). Delays differ by < 0.2 %.

Bench (as char_cell.py's, on the whole macro): the characterised bits of the
spec (cells: <bank>: char_bits) are driven together by one ideal ramp 0 ->
V -> 0 (20-80 % slew = the table's, ramp = slew / 0.6), every other A at
VGND, SLEEP at VGND (or, for the SLEEP arcs, SLEEP ramping VDDH -> 0 -> VDDH
with the characterised bits' A at VDDL); every X loaded by the table load,
one ngspice process per part and the loads one after another in it (alter),
so the models load once per part. The driven bits are far apart (the two
ends of the column: no coupling capacitance between them, a shared rail
whose resistance drops microvolts), so each one's delay and transition are
its own; the supply energy is the bits' together and is shared equally
(bank_lib.py gives every bit the same internal energy). KLU solves the
matrix (bank32: 420 devices and 25,000 R/C): the same results as ngspice's
default solver to 0.1 %, in half the time.
"""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "sim"))
sys.path.insert(0, HERE)
import spice  # noqa: E402
from char_cell import leak_bound, r  # noqa: E402

spec = spice.spec
SLEWS, LOADS, SLEEP_SLEWS = ([float(x) for x in spec.get("characterisation." + k)]
                             for k in ("slews", "loads", "sleep_slews"))
# max time step: the output edges (ns) inside phases of tens of us are resolved by the
# truncation-error control (chgtol below X's charge swing, trtol 1); 1 us and 1 ns
# steps agree within 0.1 % on the tile (scripts/bench/bank_bench.py, which found it)
TMAX = 1e-6
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15 chgtol=1e-18 trtol=1 klu"


def bank_info(bank):
    info = spec.load()["cells"].get(bank) or {}
    if "char_bits" not in info or "shifter" not in info:
        sys.exit(f"bank_char: the spec gives {bank} no shifter/char_bits (cells:)")
    return info


def ports(rc, bank):
    ps = spice.subckt_ports(rc, bank, "bank_char")
    bus = {}
    for p in ps:
        m = re.fullmatch(r"([AX])\[(\d+)\]", p)
        if m:
            bus.setdefault(m.group(1), []).append(int(m.group(2)))
    return ps, bus


# the deck's head, as a template of scripts/sim/spice.py (it fills the kit, corner and netlist)
HEAD = (".lib @MODELS@ @CORNER@\n.include @NETLIST@\n"
        f"{OPTIONS}\n.temp @TEMP@\n")


def instance(bank, ps, drive, sleep, gnd="0"):
    """The macro's instance line: A[b] on drive[b] (other A on gnd), X[i] on x<i>,
    SLEEP on sleep, VGND on gnd."""
    conn = []
    for p in ps:
        m = re.fullmatch(r"([AX])\[(\d+)\]", p)
        if m and m.group(1) == "A":
            b = int(m.group(2))
            conn.append(drive.get(b, gnd))
        elif m:
            conn.append(f"x{m.group(2)}")
        elif p == "SLEEP":
            conn.append(sleep)
        else:
            conn.append({"VDDL": "vl", "VPWR": "vh", "VGND": gnd}[p])
    return f"XT {' '.join(conn)} {bank}"


def run(deck, rc, corner, out):
    """Run one deck (a template of scripts/sim/spice.py) on the macro's netlist:
    {name: value} of what it prints; deck and log beside out."""
    tmpl = out + "_tb.spice"
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(tmpl, "w") as fh:
        fh.write(deck)
    return spice.run(tmpl, corner, rc, out)


def leak(bank, rc, corner, out):
    """Supply power (W) at DC operating points; every A at one level, SLEEP at one
    level, each pin at a level on a source of its own so that the round-off (the
    current no source returns) bounds the value as in char_cell.leak_op."""
    c = spec.corner(corner)
    ps, bus = ports(rc, bank)
    bits = bank_info(bank)["char_bits"]
    states = {"all0": (set(), 0), "all1": (set(bus["A"]), 0), "char1": (set(bits), 0)}
    if "SLEEP" in ps:
        states.update({"s1all0": (set(), 1), "s1all1": (set(bus["A"]), 1), "s1char1": (set(bits), 1)})
    # the level every X must sit at (the spec's logic rows of the leaf)
    level = {r["metric"]: r for r in spec.limits("logic", bank_info(bank)["shifter"], corner)}
    res = {}
    for name, (ones, sl) in states.items():
        drive = {b: ("vl" if b in ones else "vg") for b in bus["A"]}
        inst = instance(bank, ps, drive, "vh" if sl else "vg", gnd="vg")
        deck = (f"* {bank} DC supply power, {name}, {corner}\n" + HEAD
                + f"VH vh 0 {c['vddh']}\nVL vl 0 {c['vddl']}\nVG vg 0 0\n{inst}\n"
                + ".control\nop\nlet pleak = -v(vh)*i(VH) - v(vl)*i(VL)\necho \"pleak = $&pleak\"\n"
                + "let iunret = i(VH) + i(VL) + i(VG)\necho \"iunret = $&iunret\"\n"
                + "".join(f"let xr{b} = v(x{b})/v(vh)\necho \"xr{b} = $&xr{b}\"\n" for b in bus["X"])
                + ".endc\n.end\n")
        got = run(deck, rc, corner, os.path.join(out + "_runs", f"leak_{name}"))
        # every X at the level the state stands for (the spec's logic rows)
        for b in bus["X"]:
            ok, text = spec.gate(level["x_high" if b in ones and not sl else "x_low"], got.get(f"xr{b}"))
            if not ok:
                raise RuntimeError(f"{bank} {corner} {name}: X[{b}] is not at its level: {text}")
        res[name] = leak_bound(got["pleak"], got["iunret"], c["vddh"], f"{bank} {corner} {name}")
    return {"leakage": res}


def arcs(bank, rc, corner, part, out, settled):
    """One slew of the A -> X (a<i>) or SLEEP -> X (s<i>) arcs, every load."""
    c = spec.corner(corner)
    vh, vl = c["vddh"], c["vddl"]
    ps, bus = ports(rc, bank)
    bits = bank_info(bank)["char_bits"]
    kind, i = part[0], int(part[1:])
    if kind == "s" and "SLEEP" not in ps:
        sys.exit(f"bank_char: {bank} has no SLEEP pin (part {part})")
    slew = (SLEWS if kind == "a" else SLEEP_SLEWS)[i]
    settle = spice.PHASE[c["model"]]
    ramp = slew / 0.6
    t1, th = settle / 4, ramp + settle
    t2, tend = t1 + th, t1 + 2 * th
    vin = vl if kind == "a" else vh
    v0, v1 = (0, vin) if kind == "a" else (vin, 0)
    src = f"PWL(0 {v0} {t1:.9g} {v0} {t1 + ramp:.9g} {v1} {t2:.9g} {v1} {t2 + ramp:.9g} {v0})"
    if kind == "a":
        drive = {b: f"a{b}" for b in bits}
        lines = [f"VA{b} a{b} 0 {src}" for b in bits] + [instance(bank, ps, drive, "0")]
        inp = {b: (f"a{b}", f"VA{b}") for b in bits}
        rin, fin = "rise", "fall"
    else:
        drive = {b: "vl" for b in bits}
        lines = [f"VS sl 0 {src}", instance(bank, ps, drive, "sl")]
        inp = {b: ("sl", "VS") for b in bits}
        rin, fin = "fall", "rise"          # SLEEP falling releases X (negative unate)
    lines += [f"C{b} x{b} 0 {LOADS[0]:.6g}" for b in bus["X"]]
    ctl = [".control", "set numdgt=12"]
    for j, cl in enumerate(LOADS):
        ctl += [f"alter C{b} = {cl:.6g}" for b in bus["X"]]
        ctl += [f"tran {TMAX:.3g} {tend:.9g} 0 {TMAX:.3g}"]
        for b in bits:
            a, _ = inp[b]
            x = f"x{b}"
            ctl += [f"meas tran dr{b}_{j} trig v({a}) val={vin / 2} {rin}=1 targ v({x}) val={vh / 2} rise=1",
                    f"meas tran df{b}_{j} trig v({a}) val={vin / 2} {fin}=1 targ v({x}) val={vh / 2} fall=1",
                    f"meas tran sr{b}_{j} trig v({x}) val={0.2 * vh} rise=1 targ v({x}) val={0.8 * vh} rise=1",
                    f"meas tran sf{b}_{j} trig v({x}) val={0.8 * vh} fall=1 targ v({x}) val={0.2 * vh} fall=1",
                    f"meas tran txr{b}_{j} when v({x})={vh / 2} rise=1",
                    f"meas tran txf{b}_{j} when v({x})={vh / 2} fall=1"]
        ctl += ["let p = -v(vh)*i(VH) - v(vl)*i(VL)",
                f"meas tran er_{j} integ p from={t1:.9g} to={t2:.9g}",
                f"meas tran ef_{j} integ p from={t2:.9g} to={tend:.9g}"]
        if j == 0:
            # input charge on the ramps (pin capacitance), the first load
            for b in bits[:1] if kind == "s" else bits:
                _, v = inp[b]
                ctl += [f"meas tran qr{b} integ i({v}) from={t1:.9g} to={t1 + 2 * ramp:.9g}",
                        f"meas tran qf{b} integ i({v}) from={t2:.9g} to={t2 + 2 * ramp:.9g}"]
    ctl += [".endc", ".end", ""]
    # only what the measurements read is kept: ngspice otherwise stores every node of
    # the macro at every time point (bank32: 5,700 nodes), which took a fifth of
    # the run; the solution is the same, so are the figures (digit for digit)
    keep = {"v(vh)", "v(vl)", "i(VH)", "i(VL)"} | {f"v(x{b})" for b in bits}
    keep |= {f"v({a})" for a, _ in inp.values()} | {f"i({v})" for _, v in inp.values()}
    deck = (f"* {bank} {'A' if kind == 'a' else 'SLEEP'} -> X arcs, bits {bits}, slew {slew:.4g} s, {corner}\n"
            + HEAD + f"VH vh 0 {vh}\nVL vl 0 {vl}\n" + "\n".join(lines) + "\n"
            + f".save {' '.join(sorted(keep))}\n" + "\n".join(ctl))
    got = run(deck, rc, corner, os.path.join(out + "_runs", part))
    # the state before the first edge and after it (DC operating points of the leak part)
    lo_key, hi_key = ("all0", "char1") if kind == "a" else ("s1char1", "char1")
    p_lo, p_hi = settled[lo_key], settled[hi_key]
    tab = {b: {k: [] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")} for b in bits}
    power = {"rise_power": [], "fall_power": []}
    for j, cl in enumerate(LOADS):
        g = {}
        for b in bits:
            for k in ("dr", "df", "sr", "sf", "txr", "txf"):
                v = got.get(f"{k}{b}_{j}")
                if v is None:
                    raise RuntimeError(f"{bank} {corner} {part}: bit {b} load {cl:g} F: {k} not measured "
                                       f"(see {out}_runs/{part}.log)")
                g[(k, b)] = v
            for k, m in (("cell_rise", "dr"), ("cell_fall", "df"), ("rise_transition", "sr"),
                         ("fall_transition", "sf")):
                tab[b][k].append(g[(m, b)])
        n = len(bits)
        txr = sum(g[("txr", b)] for b in bits) / n
        txf = sum(g[("txf", b)] for b in bits) / n
        er, ef = got[f"er_{j}"], got[f"ef_{j}"]
        # as char_cell.py: the phase's energy less the settled power of the state before and
        # after X's 50 % crossing, less the load's C VDDH^2 on the rising outputs; shared by the bits
        power["rise_power"].append((er - p_lo * (txr - t1) - p_hi * (t2 - txr) - n * cl * vh * vh) / n)
        power["fall_power"].append((ef - p_hi * (txf - t2) - p_lo * (tend - txf)) / n)
    caps = {}
    for b in (bits[:1] if kind == "s" else bits):
        q1, q2 = abs(got[f"qr{b}"]) / vin, abs(got[f"qf{b}"]) / vin
        caps[str(b)] = dict(rise=q1, fall=q2) if kind == "a" else dict(rise=q2, fall=q1)
    return {"slew": slew, "tables": {str(b): tab[b] for b in bits}, "power": power, "caps": caps}


def rounded(x):
    if isinstance(x, dict):
        return {k: rounded(v) for k, v in x.items()}
    if isinstance(x, list):
        return [rounded(v) for v in x]
    return r(x) if isinstance(x, float) else x


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    bank, rc, corner, part, out = argv
    spice.pdk_root()
    if corner not in spice.corners("bank_liberty"):
        sys.exit(f"bank_char: unknown corner '{corner}'; corners: {' '.join(spice.corners('bank_liberty'))}")
    if not re.fullmatch(r"leak|[as][0-4]", part):
        sys.exit(f"bank_char: unknown part '{part}' (leak, a0..a4, s0..s4)")
    prefix = os.path.splitext(out)[0]
    if part == "leak":
        data = leak(bank, rc, corner, prefix)
    else:
        lk = os.path.join(os.path.dirname(out), "leak.json")
        if not os.path.exists(lk):
            sys.exit(f"bank_char: {lk} (part leak) is not there")
        data = arcs(bank, rc, corner, part, prefix, json.load(open(lk))["leakage"])
    data = dict(rounded(data), bank=bank, corner=corner, part=part, bits=bank_info(bank)["char_bits"],
                netlist=os.path.relpath(rc, spice.ROOT))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as fh:
        json.dump(data, fh, indent=1, sort_keys=True)
        fh.write("\n")
    os.replace(out + ".tmp", out)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
