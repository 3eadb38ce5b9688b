#!/usr/bin/env python3
"""Characterise one sky130_ulvls cell at one corner on its Magic R+C netlist.

usage: char_cell.py <cell> <rc.spice> <corner> <out-prefix>
writes <out-prefix>.json (numbers in Liberty units, rounded to SIG significant
digits): the cell's fragment, formatted and assembled into the library by
lib_assemble.py/libfmt.py; ngspice decks and logs go to <out-prefix>_runs/.

Shifters (cells with pins A and X): one ngspice run per input slew drives N
copies of the cell, copy j loaded by LOADS[j], both edges in one run; each
copy has its own supplies so its energy is read alone. Read: 50 %-50 % delay
A->X, 20-80 % transition of X (the kit's thresholds), supply energy per edge,
settled supply power per input state (leakage), input charge (pin capacitance).
The iso cell gets one more run per SLEEP slew for the SLEEP->X arc and the
sleep-state leakage. Tie: DC operating point. Device-less cells: leakage 0
because the netlist holds no device (checked here, not assumed).
"""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "sim"))
sys.path.insert(0, HERE)
import spice  # noqa: E402

BENCH = os.path.join(HERE, "arc_tb.spice")
SIG = 4          # significant digits of every characterised number: reruns give byte-equal files


def r(v):
    """Round to SIG significant digits; -0 becomes 0."""
    x = float(f"{v:.{SIG}g}")
    return 0.0 if x == 0 else x


def rounded(d):
    """Convert SI results to Liberty units and round (in place copy)."""
    ns, pf, nw, pj = 1e9, 1e12, 1e9, 1e12
    out = dict(d)
    if d.get("kind") == "shifter":
        out["slews"] = [r(s * ns) for s in d["slews"]]
        out["loads"] = [r(c * pf) for c in d["loads"]]
        if "sleep_slews" in d:
            out["sleep_slews"] = [r(s * ns) for s in d["sleep_slews"]]
        arcs = {}
        for pin, t in d["arcs"].items():
            arcs[pin] = {k: [[r(v * (pj if "power" in k else ns)) for v in row] for row in tab]
                         for k, tab in t.items()}
        out["arcs"] = arcs
        out["caps"] = {p: {k: r(v * pf) for k, v in c.items()} for p, c in d["caps"].items()}
    out["leakage"] = {k: r(v * nw) for k, v in d["leakage"].items()}
    return out


def devices(rc):
    return [l for l in open(rc) if re.match(r"^[XxMmDdQq]", l)]


def run_slew(cell, pins, rc, corner, out, slew, loads, settle, tmax, edge_pin="A", fixed=None, settled=None):
    """One ngspice run: edge_pin ramps 0 -> V -> 0 with 20-80 % slew `slew` (s).
    Returns per-copy measurements; with settled = (P with X low, P with X high),
    the supply powers of the two states at their DC operating points, also the
    internal energy of each edge."""
    c = spice.spec.corner(corner)
    vh, vl = c["vddh"], c["vddl"]
    vin = vl if edge_pin == "A" else vh
    fixed = fixed or {}
    sense = 1 if edge_pin == "A" else -1   # SLEEP is inverting
    ramp = slew / 0.6
    t1 = settle / 4
    th = ramp + settle
    inst, meas = [], []
    for j, cl in enumerate(loads):
        conn = []
        for p in pins:
            if p == edge_pin:
                conn.append("a")
            elif p in fixed:
                conn.append(fixed[p].format(j=j))
            elif p == "X":
                conn.append(f"x{j}")
            elif p in ("VDDL",):
                conn.append(f"vl{j}")
            elif p in ("VPWR", "VPB"):
                conn.append(f"vh{j}")
            elif p in ("VGND", "VNB"):
                conn.append("0")
            else:
                sys.exit(f"char: no rule for pin {p} of {cell}")
        inst += [f"VH{j} vh{j} 0 {{vh}}", f"VL{j} vl{j} 0 {{vl}}",
                 f"XD{j} {' '.join(conn)} {cell}", f"CL{j} x{j} 0 {cl:.6g}"]
        r_in, f_in = ("rise", "fall") if sense > 0 else ("fall", "rise")
        meas += [
            f"meas tran dr{j} trig v(a) val={vin / 2} {r_in}=1 targ v(x{j}) val={vh / 2} rise=1",
            f"meas tran df{j} trig v(a) val={vin / 2} {f_in}=1 targ v(x{j}) val={vh / 2} fall=1",
            f"meas tran sr{j} trig v(x{j}) val={0.2 * vh} rise=1 targ v(x{j}) val={0.8 * vh} rise=1",
            f"meas tran sf{j} trig v(x{j}) val={0.8 * vh} fall=1 targ v(x{j}) val={0.2 * vh} fall=1",
            f"meas tran txr{j} when v(x{j})={vh / 2} rise=1",
            f"meas tran txf{j} when v(x{j})={vh / 2} fall=1",
            f"let p{j} = -v(vh{j})*i(VH{j}) - v(vl{j})*i(VL{j})",
            f"meas tran er{j} integ p{j} from=@T1@ to={{t2}}",
            f"meas tran ef{j} integ p{j} from={{t2}} to={{tend}}",
        ]
    meas += [
        # input charge on the ramps (all copies), for the pin capacitance
        f"meas tran qr integ i(VIN) from=@T1@ to={{@T1@+2*{ramp}}}",
        f"meas tran qf integ i(VIN) from={{t2}} to={{t2+2*{ramp}}}",
    ]
    inst.insert(0, "")
    deck_meas = "\n".join(meas).replace("@T1@", f"{t1:.6g}")
    res = spice.run(BENCH, corner, rc, out, strict=False, CELL=cell, SLEW=f"{slew:.6g}", N=len(loads),
                    V0=0 if sense > 0 else vin, V1=vin if sense > 0 else 0, VIN=vin,
                    T1=f"{t1:.6g}", TH=f"{th:.6g}", TL=f"{th:.6g}", TMAX=tmax,
                    INSTANCES="\n".join(inst), MEAS=deck_meas)
    copies = []
    for j, cl in enumerate(loads):
        g = {k: res.get(f"{k}{j}") for k in ("dr", "df", "sr", "sf", "txr", "txf", "er", "ef")}
        miss = [k for k, v in g.items() if v is None]
        if miss:
            raise RuntimeError(f"{out}: copy {j} (load {cl}) missing {miss}; see {out}.log")
        cp = dict(cell_rise=g["dr"], cell_fall=g["df"], rise_transition=g["sr"], fall_transition=g["sf"])
        if settled:
            # energy drawn per edge (the phase after it) minus the settled power of the
            # state before and after X's 50 % crossing (DC operating points: a phase's
            # end has not settled where nodes move on pA), minus the load's C*VDDH^2 on
            # the rising output (the STA tool adds that itself)
            p_lo, p_hi = settled
            cp["rise_power"] = g["er"] - p_lo * (g["txr"] - t1) - p_hi * (t1 + th - g["txr"]) - cl * vh * vh
            cp["fall_power"] = g["ef"] - p_hi * (g["txf"] - t1 - th) - p_lo * (t1 + 2 * th - g["txf"])
        copies.append(cp)
    n = len(loads)
    q1, q2 = abs(res["qr"]) / (vin * n), abs(res["qf"]) / (vin * n)
    cap = dict(rise=q1, fall=q2) if sense > 0 else dict(rise=q2, fall=q1)
    return copies, cap


# table indices (shared by every corner; characterisation: in the spec): input slew (20-80 %, s)
# from a strong 0.3 V driver (~0.1 us) to the kit inv_1 at FO4 in a 0.3 V core (20-80 % of the
# 306 us 10-90 % rise ~ 180 us) and a weak/long net beyond it (400 us); load on X (F) from a bare
# pin and one kit gate input (~2 fF) up to a routed net with fanout in a 32-bit bank; SLEEP slews
# from the always-on VDDH domain (kit-like 1.8 V slews)
SLEWS, LOADS, SLEEP_SLEWS = ([float(x) for x in spice.spec.get("characterisation." + k)]
                             for k in ("slews", "loads", "sleep_slews"))
# settle time per phase (>= 5x the slowest edge, as in the tran check), max time step
SETTLE = spice.PHASE
TMAX = "100n"   # adaptive steps resolve the ns output edges: 100n vs 1n differ by < 2 % (delays, slews)


def char_shifter(cell, pins, rc, corner, outp):
    c = spice.spec.corner(corner)
    settle = SETTLE[c["model"]]
    runs = os.path.join(outp + "_runs")
    fixed = {"SLEEP": "0"} if "SLEEP" in pins else {}
    tables = {k: [] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                              "rise_power", "fall_power")}
    # leakage per input state from the DC operating point: the settled value. The end of a
    # transient phase is not settled where nodes move on pA into fF (lsbuf_rwcm_1, A = 0: 101 pW
    # there against 40 pW settled, tt)
    awake = {"SLEEP": 0} if "SLEEP" in pins else {}
    leak = {f"A{a}": leak_op(cell, pins, rc, corner, os.path.join(runs, f"leak_a{a}"), dict(awake, A=a))
            for a in (0, 1)}
    if "SLEEP" in pins:
        for a in (0, 1):
            leak[f"S1A{a}"] = leak_op(cell, pins, rc, corner, os.path.join(runs, f"leak_s1a{a}"), {"A": a, "SLEEP": 1})
    caps = None
    for i, s in enumerate(SLEWS):
        # A rises then falls: X low (A = 0) before and after, high (A = 1) between
        copies, cap = run_slew(cell, pins, rc, corner, os.path.join(runs, f"a_s{i}"), s, LOADS, settle, TMAX,
                               fixed=fixed, settled=(leak["A0"], leak["A1"]))
        for k in tables:
            tables[k].append([cp[k] for cp in copies])
        if i == 0:
            caps = cap
    out = dict(cell=cell, corner=corner, pins=pins,
               slews=SLEWS, loads=LOADS, arcs={"A": tables}, caps={"A": caps})
    if "SLEEP" in pins:
        # SLEEP->X with A = 1 (SLEEP falls: X rises after a conversion; SLEEP rises: X clamps to 0)
        st = {k: [] for k in tables}
        for i, s in enumerate(SLEEP_SLEWS):
            # A = 1, SLEEP falls then rises: X low (clamped) before and after, high between
            copies, cap = run_slew(cell, pins, rc, corner, os.path.join(runs, f"s_s{i}"), s, LOADS, settle, TMAX,
                                   edge_pin="SLEEP", fixed={"A": "vl{j}"}, settled=(leak["S1A1"], leak["A1"]))
            for k in st:
                st[k].append([cp[k] for cp in copies])
            if i == 0:
                out["caps"]["SLEEP"] = cap
        out["arcs"]["SLEEP"] = st
        out["sleep_slews"] = SLEEP_SLEWS
    out["leakage"] = leak
    return out


def leak_op(cell, pins, rc, corner, out, state):
    """Supply power (W) at a DC operating point with inputs fixed ({pin: 0|1});
    a shifter's X must sit at its logic level there (the spec's logic rows),
    so the operating point is the state the `when` names.

    Every pin held at a level has a source of its own (VGND, VNB and the inputs
    at 0 on 0 V sources), so every current the cell draws returns through one
    and the sum of all source currents is the part that returns through none:
    the operating point's round-off. It is not zero: on tie_1 (tt) the solver
    leaves 2.5 fA flowing into VPWR out of nothing, because ngspice resolves a
    1.8 V node to one unit in the last place (2^-52 x 1.8 V = 4e-16 V) and the
    63 mOhm port resistor the extraction puts on HI (16 S) turns that into fA
    (the same netlist with that resistor at 100 Ohm: 1.7e-18 A; at 1 mOhm:
    -1.2e-13 A). The tie's devices all sit at Vds = 0, so the models give it no
    leakage at all and the power read off the sources was that round-off,
    negative (-4.456e-6 nW). So: the power P = sum of V x I over the sources is
    known to +-E, E = VDDH x |sum of I|; where that interval holds 0 the cell
    draws nothing the simulator resolves, and its leakage is given as E, the
    most it can draw (never a negative number); elsewhere P as measured."""
    c = spice.spec.corner(corner)
    lvl = {"A": c["vddl"], "SLEEP": c["vddh"]}
    conn = []
    for p in pins:
        if p in state:
            conn.append("vh" if state[p] and lvl[p] == c["vddh"] else "vl" if state[p] else "vg")
        else:
            conn.append({"VDDL": "vl", "VPWR": "vh", "VPB": "vh", "VGND": "vg", "VNB": "vn"}.get(p, p.lower()))
    deck = os.path.join(os.path.dirname(out), "op_tb.spice")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(deck, "w") as fh:
        fh.write("* DC supply power of one cell (template for scripts/sim/spice.py)\n"
                 ".lib @MODELS@ @CORNER@\n.include @NETLIST@\n"
                 ".option method=gear reltol=1e-4 abstol=1e-15 gmin=1e-15\n.temp @TEMP@\n"
                 "VH vh 0 @VDDH@\nVL vl 0 @VDDL@\nVG vg 0 0\nVN vn 0 0\n"
                 f"XD {' '.join(conn)} {cell}\n"
                 ".control\nop\nlet pleak = -v(vh)*i(VH) - v(vl)*i(VL)\necho \"pleak = $&pleak\"\n"
                 "let iunret = i(VH) + i(VL) + i(VG) + i(VN)\necho \"iunret = $&iunret\"\n"
                 + ("let xrel = v(x)/v(vh)\necho \"xrel = $&xrel\"\n" if "X" in pins else "")
                 + ".endc\n.end\n")
    res = spice.run(deck, corner, rc, out)
    if "X" in pins:
        want = "x_high" if state.get("A") and not state.get("SLEEP") else "x_low"
        row = next(r for r in spice.spec.limits("logic", cell, corner) if r["metric"] == want)
        ok, text = spice.spec.gate(row, res.get("xrel"))
        if not ok:
            raise RuntimeError(f"{out}: operating point with {state} is not the state it stands for: {text}")
    return leak_bound(res["pleak"], res["iunret"], c["vddh"], f"{out} with {state}")


def leak_bound(p, iunret, vddh, what):
    """The leakage (W) to report from an operating point's supply power p and the
    current no source returns (iunret): p, or where the round-off interval
    p +- VDDH x |iunret| holds 0, that bound (leak_op says why)."""
    e = vddh * abs(iunret)
    # where the unreturned current is all at one supply, P = -E to the last bit: only a
    # P well past -E (twice) is a cell delivering power, which a passive cell cannot
    if p < -2 * e:
        raise RuntimeError(f"{what}: the cell delivers {-p:.4g} W, beyond the operating point's "
                           f"round-off ({e:.4g} W): a passive cell cannot; the bench is wrong")
    return p if p > e else e


def main():
    cell, rc, corner, outp = sys.argv[1:5]
    spice.pdk_root()
    if corner not in spice.corners("characterise"):
        sys.exit(f"char: unknown corner '{corner}'; corners: {' '.join(spice.corners('characterise'))}")
    pins = spice.subckt_ports(rc, cell, "char")
    os.makedirs(os.path.dirname(os.path.abspath(outp)), exist_ok=True)
    if "A" in pins and "X" in pins:
        data = char_shifter(cell, pins, rc, corner, outp)
        data["kind"] = "shifter"
    elif devices(rc):
        # tie cell: HI/LO unloaded, DC leakage
        data = dict(cell=cell, corner=corner, pins=pins, kind="tie",
                    leakage={"": leak_op(cell, pins, rc, corner, outp + "_runs/op", {})})
    else:
        data = dict(cell=cell, corner=corner, pins=pins, kind="phys",
                    leakage={"": 0.0})   # no device in the extracted netlist: nothing can leak
    data = rounded(data)
    with open(outp + ".json", "w") as fh:
        json.dump(data, fh, indent=1, sort_keys=True)
        fh.write("\n")


if __name__ == "__main__":
    main()
