#!/usr/bin/env python3
"""Independent bench of the bank Liberty against the extracted macros.

The bank Liberty (liberty/sky130_ulvls_bank__<corner>.lib) is characterised on
each macro's own netlist (scripts/char/bank_char.py, bank_lib.py). This bench
measures what each extracted macro does: ngspice on the R+C netlist of
bank8, bank8_iso and bank32, two bits of its own choosing per macro driven in
turn (BITS: not the characteriser's bits, so that the bits between are
checked too), every other A held at VGND, every X loaded by the table
point's load; on bank8_iso also the SLEEP -> X arc (SLEEP falling then
rising with the driven bit's A at VDDL). Its own decks, stimulus and
measurement; it imports nothing of the characteriser (scripts/char/,
scripts/sim/), only scripts/spec.py and scripts/bench/.

Quantities (as the characterisation defines them, scripts/char/char_cell.py):
delay from the input crossing half its swing to X crossing VDDH/2 (a negative
cell_fall, X falling before A is half-way down, is kept as it is),
transition 20-80 % of VDDH; the input is a linear ramp whose 20-80 % time is
the table's slew (ramp = slew / 0.6).
Table points: the smallest slew and load, the centre, the largest slew and
load, read from the macro's own arc in the bank Liberty (libread).

usage:
  bank_bench.py sim <macro> <corner> <rc.spice> <bank.lib> <out.json>
      run the macro (one ngspice run per bit, arc and point) and write the
      results (SI units) with the points, corner and netlist they belong to;
      the driven X must swing fully and the others stay low (the spec's
      bank_tran rows xhi / xlo), or nothing is written.
  bank_bench.py check <bank.lib> <cell> <sim.json> [--clean <clean.lib>]
      every A[i] -> X[i] arc (and SLEEP -> X[i]) of <cell> in the Liberty
      against both simulated bits of the same macro at the three points:
      relative error (Liberty - bench) / |bench| through spec.gate on the rows
      of check bankbench (tolerance bench_bank_arc). Exit 1 on a violation, on
      a corner or macro that is not the json's, or on table points the json
      was not simulated at (stale json). With --clean (a damaged copy against
      the file it was made from): exit 1 only on a violation the clean file
      does not have, so what is counted is the damage's.
  bank_bench.py damage <bank.lib> <cell> <out.lib>
      a copy whose A -> X cell_rise table of <cell> is doubled (the check
      must reject it).
"""
import json
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import libread  # noqa: E402
import ngs  # noqa: E402
from ngs import spec  # noqa: E402

# the bits each macro is simulated at: an end bit and a middle bit of a tile;
# on bank32 the first bit of its third tile (a tile boundary) and one inside it
BITS = {"sky130_ulvls__bank8": (0, 4), "sky130_ulvls__bank8_iso": (0, 4), "sky130_ulvls__bank32": (16, 20)}
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# Time step. The output edges (a few ns inside runs of up to 1.4 ms) are seen
# by ngspice's truncation-error control only with a charge tolerance below the
# output's charge swing (chgtol 1e-14 C by default; 0.5 fF x 1.8 V = 0.9 fC)
# and trtol 1 (default 7). On the tile at tt, smallest slew and load: without
# them, max step 20 ns gave a fall transition of 6.10 ns and 1 ns gave 6.83 ns;
# with them, max steps of 1 us, 100 ns and 1 ns agree within 0.07 % on all
# four quantities (2.822 / 6.83 ns transitions), and at the largest slew and
# load 1 us agrees with 20 ns within 0.1 % (12 s against 200 s of CPU).
OPTIONS = ".option chgtol=1e-18 trtol=1"
TMAX = 1e-6


# ------------------------------------------------------------------ Liberty side
def lib_corner(lib):
    """The corner a library stands for: its default operating conditions."""
    return lib.attrs.get("default_operating_conditions") or lib.one("operating_conditions").name


def bus_width(lib, bus):
    t = lib.one("type", bus.attrs["bus_type"])
    return int(t.attrs["bit_width"])


def arcs(lib, cell, pin="A"):
    """{bit i: {entry: (index_1, index_2, rows)}} of every <pin> -> X[i] arc of a
    cell (pin A: A[i] -> X[i]; pin SLEEP: the one SLEEP pin to every X[i]): a
    pin X[i] of bus X with its own timing, else the bus timing related to pin
    (bus to bus of equal width: bit i to bit i)."""
    c = lib.one("cell", cell)
    xb = c.one("bus", "X")
    n = bus_width(lib, xb)
    if pin == "A" and bus_width(lib, c.one("bus", "A")) != n:
        raise ValueError(f"{cell}: buses A and X differ in width")

    def tables(t):
        return {e: t.one(e).table() for e in ENTRIES}

    bus_arcs = [t for t in xb.find("timing") if t.attrs.get("related_pin") == pin]
    if len(bus_arcs) > 1:
        raise ValueError(f"{cell}: {len(bus_arcs)} bus timing groups related to {pin}")
    out = {}
    for i in range(n):
        own = [t for p in xb.find("pin", f"X[{i}]") for t in p.find("timing")
               if t.attrs.get("related_pin") in (pin, f"{pin}[{i}]")]
        if len(own) > 1:
            raise ValueError(f"{cell}: {len(own)} timing groups on X[{i}] related to {pin}")
        src = own or bus_arcs
        if not src:
            raise ValueError(f"{cell}: no arc {pin} -> X[{i}]")
        out[i] = tables(src[0])
    return out


def pins_of(lib, cell):
    """The input pins whose arcs the bench checks: A, and SLEEP where the cell has it."""
    c = lib.one("cell", cell)
    return ["A"] + (["SLEEP"] if c.find("pin", "SLEEP") else [])


def points(tab):
    """The three (i, j) checked: smallest slew and load, centre, largest."""
    i1, i2, _ = tab
    return [(0, 0), (len(i1) // 2, len(i2) // 2), (len(i1) - 1, len(i2) - 1)]


# ------------------------------------------------------------------ sim
def deck(macro, corner, netlist, bit, slew, load, pin="A"):
    """One run: the input (A[bit], or SLEEP with A[bit] at VDDL) ramps one way and
    back, every other A at VGND, C = load on every X."""
    c = spec.corner(corner)
    vh, vl = c["vddh"], c["vddl"]
    hold = spec.phases()[c["process"]]          # >= 5x the slowest edge at that process
    ramp = slew / 0.6
    t1 = hold / 4
    t2 = t1 + ramp + hold                       # start of the second ramp
    tstop = t2 + ramp + hold
    vin = vl if pin == "A" else vh
    lo, hi = (0, vin) if pin == "A" else (vin, 0)   # SLEEP starts high (X clamped) and falls
    src = f"PWL(0 {lo} {t1:.9g} {lo} {t1 + ramp:.9g} {hi} {t2:.9g} {hi} {t2 + ramp:.9g} {lo})"
    node = f"a{bit}" if pin == "A" else "slp"
    conn = []
    for p in ngs.ports(netlist, macro):
        m = re.fullmatch(r"([AX])\[(\d+)\]", p)
        if m and m.group(1) == "A":
            mine = int(m.group(2)) == bit
            conn.append(("a" + m.group(2) if pin == "A" else "vl") if mine else "0")
        elif m:
            conn.append(f"x{m.group(2)}")
        elif p == "SLEEP":
            conn.append("slp" if pin == "SLEEP" else "0")
        else:
            conn.append({"VDDL": "vl", "VPWR": "vh", "VGND": "0"}[p])
    xs = sorted({n for n in conn if n.startswith("x")})
    lines = [f"* bank bench: {macro} bit {bit}, {pin} -> X, slew {slew:.4g} s (ramp {ramp:.4g} s), "
             f"load {load:.4g} F, {corner}",
             ngs.header(corner, [netlist]).rstrip(),
             OPTIONS, f"VH vh 0 {vh}", f"VL vl 0 {vl}", f"VIN {node} 0 {src}",
             f"XT {' '.join(conn)} {macro}"]
    lines += [f"C{x} {x} 0 {load:.6g}" for x in xs]
    # keep only the input and the outputs: storing every node of the macro at every
    # time point took a fifth of a run (the solution does not depend on it)
    lines += [f".save v({node}) " + " ".join(f"v({x})" for x in xs)]
    x = f"x{bit}"
    # each quantity as one trig/targ difference: ngspice keeps 7 digits of a
    # measured value, which of an 80 us time stamp would be 10 ps (0.2 % of a
    # 5 ns transition); a target before its trigger gives a negative delay.
    # A rises X; SLEEP falling does (negative unate)
    up, down = ("rise", "fall") if pin == "A" else ("fall", "rise")
    ha, hx = f"val={vin / 2}", f"val={vh / 2}"
    lo_, hi_ = f"val={0.2 * vh}", f"val={0.8 * vh}"
    lines += [".control", "set numdgt=12", f"tran {TMAX:.3g} {tstop:.9g} 0 {TMAX:.3g}",
              f"meas tran cell_rise trig v({node}) {ha} {up}=1 targ v({x}) {hx} rise=1",
              f"meas tran cell_fall trig v({node}) {ha} {down}=1 targ v({x}) {hx} fall=1",
              f"meas tran rise_transition trig v({x}) {lo_} rise=1 targ v({x}) {hi_} rise=1",
              f"meas tran fall_transition trig v({x}) {hi_} fall=1 targ v({x}) {lo_} fall=1",
              # full swing before the second input edge and at the end
              f"meas tran xhi find v({x}) at={t2:.9g}",
              f"meas tran xlo find v({x}) at={tstop - 1e-9:.9g}"]   # (the last point may fall a rounding short of tstop)
    lines += [f"print {v}" for v in ENTRIES]
    # the bits not driven stay low all along
    for o in xs:
        if o != x:
            lines += [f"meas tran m_{o} max v({o})", f"let xo_{o[1:]} = m_{o}", f"print xo_{o[1:]}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sim(macro, corner, netlist, libpath, out):
    if macro not in BITS:
        sys.exit(f"BANKBENCH FAIL no bench bits for {macro} (BITS: {' '.join(BITS)})")
    lib = libread.read(libpath)
    if lib_corner(lib) != corner:
        sys.exit(f"BANKBENCH FAIL {libpath} is corner {lib_corner(lib)}, not {corner}")
    u = libread.units(lib)
    ts, cs = u["t"], u["c"]
    vh = spec.corner(corner)["vddh"]
    swing = {m: [row for row in spec.limits("bank_tran", corner=corner) if row["metric"] == m] for m in ("xhi", "xlo")}
    if not all(swing.values()):
        sys.exit(f"BANKBENCH FAIL the spec holds no bank_tran xhi/xlo row at {corner}")
    runs = os.path.join(os.path.dirname(os.path.abspath(out)), f"{corner}_runs")
    res, pts = {}, {}
    for pin in pins_of(lib, macro):
        i1, i2, _ = arcs(lib, macro, pin)[0]["cell_rise"]
        pts[pin] = [dict(index=[i, j], slew=i1[i] * ts, load=i2[j] * cs) for i, j in points((i1, i2, None))]
        res[pin] = {}
        for b in BITS[macro]:
            res[pin][str(b)] = []
            for k, p in enumerate(pts[pin]):
                name = f"{pin.lower()}_b{b}_p{k}"
                r = ngs.run(deck(macro, corner, netlist, b, p["slew"], p["load"], pin), os.path.join(runs, f"{name}.spice"))
                need = ENTRIES + ("xhi", "xlo")
                miss = [n for n in need if n not in r]
                if miss:
                    sys.exit(f"BANKBENCH FAIL {pin} bit {b} point {k}: {' '.join(miss)} not measured ({runs}/{name}.log)")
                others = max(v for n, v in r.items() if n.startswith("xo_"))
                # full swing of the driven bit, the others low all along: the spec's bank_tran rows
                res_sw = [spec.gate(row, v / vh) for m, v in (("xhi", r["xhi"]), ("xlo", r["xlo"]), ("xlo", others))
                          for row in swing[m]]
                if not all(ok for ok, _ in res_sw):
                    sys.exit(f"BANKBENCH FAIL {pin} bit {b} point {k}: X[{b}] high {r['xhi']:.4g} V, low {r['xlo']:.4g} V, "
                             f"undriven X up to {others:.4g} V (VDDH {vh} V): "
                             + "; ".join(t for ok, t in res_sw if not ok))
                res[pin][str(b)].append(dict({e: r[e] for e in ENTRIES}, undriven_max=others))
                print(f"BANKBENCH sim {macro} {corner} {pin} bit {b} slew {p['slew']:.4g} s load {p['load']:.4g} F: "
                      + " ".join(f"{e} {res[pin][str(b)][-1][e]:.5g}" for e in ENTRIES))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as fh:
        json.dump(dict(corner=corner, cell=macro, netlist=os.path.relpath(netlist, ngs.ROOT), tmax=TMAX, options=OPTIONS,
                       bits=list(BITS[macro]), points=pts, results=res), fh, indent=1, sort_keys=True)
        fh.write("\n")
    os.replace(out + ".tmp", out)


# ------------------------------------------------------------------ check
def check(libpath, cell, jpath, out=print):
    """The failures (keys: pin, arc, entry, point, simulated bit) of one Liberty
    cell against the bench of the same macro; None when the comparison cannot
    be made."""
    lib = libread.read(libpath)
    d = json.load(open(jpath))
    corner = lib_corner(lib)
    if corner != d["corner"] or cell != d["cell"]:
        out(f"BANKBENCH FAIL {libpath} {cell} at {corner}: the bench {jpath} ran {d['cell']} at {d['corner']}")
        return None
    u = libread.units(lib)
    ts, cs = u["t"], u["c"]
    rows = {e: [r for r in spec.limits("bankbench", cell, corner) if r["metric"] == e] for e in ENTRIES}
    if not all(rows.values()):
        out(f"BANKBENCH FAIL the spec holds no bankbench row for {[e for e in ENTRIES if not rows[e]]}")
        return None
    pins = pins_of(lib, cell)
    if sorted(pins) != sorted(d["results"]):
        out(f"BANKBENCH FAIL {cell}: the Liberty's arcs from {pins}, the bench simulated {sorted(d['results'])}")
        return None
    failed = set()
    worst = {e: (0.0, "") for e in ENTRIES}
    n = 0
    for pin in pins:
        got = arcs(lib, cell, pin)
        for i, tabs in got.items():
            for e in ENTRIES:
                i1, i2, vals = tabs[e]
                for k, p in enumerate(d["points"][pin]):
                    a, b = p["index"]
                    if a >= len(i1) or b >= len(i2) or not (math.isclose(i1[a] * ts, p["slew"], rel_tol=1e-9)
                                                            and math.isclose(i2[b] * cs, p["load"], rel_tol=1e-9)):
                        out(f"BANKBENCH FAIL {cell} {pin} -> X[{i}] {e}: table point [{a}][{b}] is not the bench's "
                            f"(slew {p['slew']:.4g} s, load {p['load']:.4g} F): {jpath} is stale, re-run its sim")
                        return None
                    lv = vals[a][b] * ts
                    src = f"A[{i}]" if pin == "A" else pin
                    for sb in d["bits"]:
                        sv = d["results"][pin][str(sb)][k][e]
                        err = (lv - sv) / abs(sv)
                        where = f"{src}->X[{i}] vs bit {sb} [{a}][{b}] lib {lv:.5g} s bench {sv:.5g} s"
                        if abs(err) > abs(worst[e][0]):
                            worst[e] = (err, where)
                        for r in rows[e]:
                            # a gate on spec/unmet.yaml reports UNMET while it fails (its worst
                            # error is recorded below), STALE once it passes: a failure
                            state, text = spec.judge("bankbench", r, err, cell, corner, keep=False)
                            if state != "ok":
                                out(f"GATE bankbench {cell} {corner} {e} {where}: {text} {state}")
                            if state in ("FAIL", "STALE"):
                                failed.add((pin, i, e, a, b, sb))
        n += len(got) * len(d["points"][pin]) * len(d["bits"])
    for e in ENTRIES:
        err, where = worst[e]
        u = spec.unmet_row("bankbench", e, cell, corner)
        if u and out is print:
            spec.record(u["figure"], round(err * 100, 2), "%", "bankbench")
        lim = ", ".join(f"|v| <= {r['value']:g}" for r in rows[e])
        out(f"BANKBENCH {cell} {corner} {e}: worst {err * 100:+.2f} % ({where}; {n} comparisons, {lim})")
    out(f"BANKBENCH {cell} {corner}: arcs from {'/'.join(pins)} x 3 points x {len(d['bits'])} simulated bits "
        f"x {len(ENTRIES)} entries ({n} per entry), {len(failed)} failures ({jpath})")
    return failed


def check_main(libpath, cell, jpath, clean=None):
    if clean is None:
        f = check(libpath, cell, jpath)
        return 1 if f is None or f else 0
    before = check(clean, cell, jpath, out=lambda _: None)
    f = check(libpath, cell, jpath)
    if f is None or before is None:
        return 1
    new = sorted(f - before)
    print(f"BANKBENCH {cell}: {len(f)} failures, {len(f & before)} of them on the clean {clean} too; "
          f"new: {len(new)}" + (f" (first: {new[0][0]} -> X[{new[0][1]}] {new[0][2]} [{new[0][3]}][{new[0][4]}] bit {new[0][5]})"
                                if new else ""))
    return 1 if new else 0


# ------------------------------------------------------------------ damaged copy
def damage(libpath, cell, out):
    """Double every value of the A -> X cell_rise table of one cell (text edit,
    the rest of the file unchanged)."""
    text = open(libpath).read()
    m = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)', text, re.M)
    if not m:
        sys.exit(f"damage: no cell {cell} in {libpath}")
    k = re.compile(r"\bcell_rise\s*\([^)]*\)\s*\{").search(text, m.end())
    v = re.compile(r"\bvalues\s*\((.*?)\)\s*;", re.S).search(text, k.end())
    body = re.sub(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", lambda x: f"{2 * float(x.group(0)):.4g}", v.group(1))
    with open(out, "w") as fh:
        fh.write(text[:v.start(1)] + body + text[v.end(1):])
    print(f"damage: {cell} cell_rise doubled in {out}")


def main(argv):
    if len(argv) == 6 and argv[0] == "sim":
        ngs.kit()
        sim(*argv[1:])
        return 0
    if len(argv) == 4 and argv[0] == "check":
        return check_main(*argv[1:])
    if len(argv) == 6 and argv[0] == "check" and argv[4] == "--clean":
        return check_main(*argv[1:4], clean=argv[5])
    if len(argv) == 4 and argv[0] == "damage":
        damage(*argv[1:])
        return 0
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
