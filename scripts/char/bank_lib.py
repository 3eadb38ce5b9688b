#!/usr/bin/env python3
"""Liberty of the bank macros from their own characterisation (bank_char.py).

usage: bank_lib.py <corner> <out.lib> <build/<bank>/char/<corner>> ...
Each folder holds the parts of one bank at the corner: leak.json, a0..a4.json
(A -> X at each slew of the grid) and, for a bank with SLEEP, s0..s4.json. The
area comes from the bank's LEF written with its layout (build/<bank>/<bank>.lef).

Per bank: the A -> X (and SLEEP -> X) tables of its characterised bits (spec
cells: <bank>: char_bits). Where those bits agree within the bench's
tolerance for bank arcs (bench_bank_arc, the tolerance scripts/bench/
bank_bench.py holds every arc to) on every delay and transition entry, the
bus timing carries their mean; where they do not, every X[i] gets its own
timing group with the tables of the characterised bit nearest to it. The
internal energy is the characterised bits' together, shared equally
(bank_char.py). Leakage: the mean over every A at 0 and every A at 1 (and
both with SLEEP = 1): bits are independent, so that is the mean over all
input states. Pins are buses A[N-1:0], X[N-1:0] (and SLEEP); the wells are
tied inside the macro (taps), so the pg pins are VDDL, VPWR, VGND only.
"""
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import libfmt  # noqa: E402
from lib_assemble import area  # noqa: E402

spec = libfmt.spice.spec
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
NS, PF, NW, PJ = 1e9, 1e12, 1e9, 1e12


def load_parts(d):
    """{part: data} of one bank's folder at one corner; exit naming a missing part."""
    leak = json.load(open(os.path.join(d, "leak.json")))
    bank = leak["bank"]
    parts = {"leak": leak}
    kinds = ["a"] + (["s"] if "s1all0" in leak["leakage"] else [])
    for k in kinds:
        for i in range(len(spec.get("characterisation.slews" if k == "a" else "characterisation.sleep_slews"))):
            p = os.path.join(d, f"{k}{i}.json")
            if not os.path.exists(p):
                sys.exit(f"bank_lib: {bank}: part {k}{i} missing ({p})")
            parts[f"{k}{i}"] = json.load(open(p))
    for name, p in parts.items():
        if p["bank"] != bank or p["corner"] != leak["corner"] or p["bits"] != leak["bits"]:
            sys.exit(f"bank_lib: {d}/{name}.json is not {bank} at {leak['corner']} with bits {leak['bits']}")
    return bank, parts


def arc(parts, kind):
    """(slews, {bit: {entry: rows}}, {power entry: rows}, caps) of one arc kind (a / s)."""
    keys = sorted((k for k in parts if k[0] == kind), key=lambda k: int(k[1:]))
    slews = [parts[k]["slew"] for k in keys]
    bits = [str(b) for b in parts["leak"]["bits"]]
    tab = {b: {e: [parts[k]["tables"][b][e] for k in keys] for e in ENTRIES} for b in bits}
    pw = {e: [parts[k]["power"][e] for k in keys] for e in ("rise_power", "fall_power")}
    # input capacitance over the fastest ramp, as the leaf cells' (char_cell.py)
    return slews, tab, pw, parts[min(keys, key=lambda k: parts[k]["slew"])]["caps"]


def rel_diff(a, b):
    """|a - b| over the larger magnitude of the two (0 when both are 0)."""
    m = max(abs(a), abs(b))
    return abs(a - b) / m if m else 0.0


def spread(tab):
    """Largest relative difference between any two characterised bits, over
    every entry and table point (scripts/checks/extremes.py feeds it unequal
    bits in every order)."""
    bits = list(tab)
    return max((rel_diff(va, vb) for e in ENTRIES for k, a in enumerate(bits) for b in bits[k + 1:]
                for ra, rb in zip(tab[a][e], tab[b][e]) for va, vb in zip(ra, rb)), default=0.0)


def nearest_bit(bits, i):
    """The characterised bit nearest bit i (the lower one of two as near)."""
    return min(bits, key=lambda b: (abs(b - i), b))


def mean(rows_list):
    return [[sum(v) / len(v) for v in zip(*rs)] for rs in zip(*rows_list)]


def timing_lines(rp, sense, tmpl, slews, loads, t, ind="                "):
    L = ["            timing () {", f"                related_pin : \"{rp}\";",
         f"                timing_sense : {sense};", "                timing_type : combinational;"]
    for k in ENTRIES:
        L += [libfmt.table(k, tmpl, [s * NS for s in slews], [c * PF for c in loads],
                           [[v * NS for v in row] for row in t[k]], ind).rstrip("\n")]
    return L + ["            }"]


def cell(bank, parts, lef):
    info = spec.load()["cells"][bank]
    leaf = info["shifter"]
    n = len(re.findall(r"^\s*PIN X\[\d+\]", open(lef).read(), re.M))
    if n == 0:
        sys.exit(f"bank_lib: no X[i] pin in {lef}")
    iso = "s1all0" in parts["leak"]["leakage"]
    loads = [float(x) for x in spec.get("characterisation.loads")]
    tol = spec.tolerance("bench_bank_arc")["value"]
    bits = [int(b) for b in parts["leak"]["bits"]]
    vin, vout = libfmt.voltage_ranges(leaf)
    lk = parts["leak"]["leakage"]
    states = ["all0", "all1"] + (["s1all0", "s1all1"] if iso else [])
    bt = f"ulvls_bus{n}"
    L = [f"    cell (\"{bank}\") {{",
         f"        /* {n} x {leaf}, characterised on the macro's own R+C netlist (bits {bits}) */",
         f"        area : {libfmt.num(area(lef, bank))};", "        is_level_shifter : true;",
         "        level_shifter_type : LH;", f"        input_voltage_range ({vin[0]}, {vin[1]});",
         f"        output_voltage_range ({vout[0]}, {vout[1]});"]
    if iso:
        L += ["        is_isolation_cell : true;"]
    L += ["        dont_touch : true;", "        dont_use : true;",
          f"        cell_leakage_power : {libfmt.num(sum(lk[s] for s in states) / len(states) * NW)};"]
    for p, typ in (("VDDL", "primary_power"), ("VPWR", "primary_power"), ("VGND", "primary_ground")):
        L += [f"        pg_pin (\"{p}\") {{", f"            pg_type : {typ};", f"            voltage_name : \"{p}\";"]
        L += ["            std_cell_main_rail : true;"] if p == "VPWR" else []
        L += ["        }"]
    slews, tab, pw, caps = arc(parts, "a")
    cr = sum(c["rise"] for c in caps.values()) / len(caps) * PF
    cf = sum(c["fall"] for c in caps.values()) / len(caps) * PF
    L += ["        bus (\"A\") {", f"            bus_type : \"{bt}\";", "            direction : input;",
          "            related_power_pin : \"VDDL\";", "            related_ground_pin : \"VGND\";",
          f"            capacitance : {libfmt.num((cr + cf) / 2)};", f"            rise_capacitance : {libfmt.num(cr)};",
          f"            fall_capacitance : {libfmt.num(cf)};", "            input_signal_level : \"VDDL\";",
          "            level_shifter_data_pin : true;", f"            max_transition : {libfmt.num(max(slews) * NS)};"]
    L += ["            isolation_cell_data_pin : true;"] if iso else []
    L += ["        }"]
    arcs = [("A", "positive_unate", "ulvls_del_a", slews, tab, pw)]
    if iso:
        ss, stab, spw, scaps = arc(parts, "s")
        c = next(iter(scaps.values()))
        L += ["        pin (\"SLEEP\") {", "            direction : input;", "            related_power_pin : \"VPWR\";",
              "            related_ground_pin : \"VGND\";",
              f"            capacitance : {libfmt.num((c['rise'] + c['fall']) / 2 * PF)};",
              f"            rise_capacitance : {libfmt.num(c['rise'] * PF)};",
              f"            fall_capacitance : {libfmt.num(c['fall'] * PF)};",
              "            isolation_cell_enable_pin : true;", f"            max_transition : {libfmt.num(max(ss) * NS)};",
              "        }"]
        arcs.append(("SLEEP", "negative_unate", "ulvls_del_sleep", ss, stab, spw))
    L += ["        bus (\"X\") {", f"            bus_type : \"{bt}\";", "            direction : output;",
          f"            function : \"{'(A&!SLEEP)' if iso else 'A'}\";", "            related_power_pin : \"VPWR\";",
          "            related_ground_pin : \"VGND\";",
          f"            power_down_function : \"{libfmt.power_down(['A', 'SLEEP'] if iso else ['A'])}\";",
          f"            max_capacitance : {libfmt.num(max(loads) * PF)};"]
    per_bit = []
    for rp, sense, tmpl, sl, t, p in arcs:
        d = spread(t)
        print(f"bank_lib: {bank} {rp} -> X: characterised bits {bits} differ by {d * 100:.2f} % at most "
              f"({'one bus table, their mean' if d <= tol else 'beyond bench_bank_arc: a table per bit'})")
        if d <= tol:
            L += timing_lines(rp, sense, tmpl, sl, loads, {e: mean([t[b][e] for b in t]) for e in ENTRIES})
        else:
            per_bit.append((rp, sense, tmpl, sl, t))
        L += ["            internal_power () {", f"                related_pin : \"{rp}\";"]
        for k in ("rise_power", "fall_power"):
            L += [libfmt.table(k, tmpl.replace("del", "pwr"), [s * NS for s in sl], [c * PF for c in loads],
                               [[v * PJ for v in row] for row in p[k]], " " * 16).rstrip("\n")]
        L += ["            }"]
    for i in range(n):
        if not per_bit:
            break
        L += [f"            pin (\"X[{i}]\") {{"]
        for rp, sense, tmpl, sl, t in per_bit:
            near = str(nearest_bit(bits, i))
            L += ["    " + x for x in timing_lines(rp, sense, tmpl, sl, loads, t[near])]
        L += ["            }"]
    L += ["        }", "    }"]
    return n, "\n".join(L)


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    corner, out, dirs = argv[0], argv[1], argv[2:]
    if corner not in libfmt.spice.corners("bank_liberty"):
        sys.exit(f"bank_lib: unknown corner '{corner}'")
    banks, widths = [], []
    for d in dirs:
        bank, parts = load_parts(d)
        if parts["leak"]["corner"] != corner:
            sys.exit(f"bank_lib: {d} is corner {parts['leak']['corner']}, not {corner}")
        # build/<bank>/char/<corner> -> build/<bank>/<bank>.lef
        lef = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(d))), f"{bank}.lef")
        n, text = cell(bank, parts, lef)
        banks.append(text)
        widths.append(n)
    slews = [float(x) * NS for x in spec.get("characterisation.slews")]
    sleeps = [float(x) * NS for x in spec.get("characterisation.sleep_slews")]
    loads = [float(x) * PF for x in spec.get("characterisation.loads")]
    head = libfmt.header(corner, slews, loads, sleeps, lib=f"sky130_ulvls_bank__{corner}",
                         what="the sky130_ulvls bank macros, each characterised on its own R+C netlist "
                              "(scripts/char/bank_char.py, scripts/char/bank_lib.py)")
    types = "".join(f"    type (\"ulvls_bus{n}\") {{\n        base_type : array;\n        data_type : bit;\n"
                    f"        bit_width : {n};\n        bit_from : {n - 1};\n        bit_to : 0;\n"
                    f"        downto : true;\n    }}\n" for n in sorted(set(widths)))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as fh:
        fh.write(head + types + "\n".join(banks) + "\n}\n")
    os.replace(out + ".tmp", out)


if __name__ == "__main__":
    main(sys.argv[1:])
