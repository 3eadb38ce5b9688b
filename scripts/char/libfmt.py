"""Liberty text of sky130_ulvls cells from characterisation results.

Units (as the kit sky130_fd_sc_hd Liberty): time 1 ns, capacitance 1 pF,
leakage 1 nW, internal energy pJ (pF x V^2). Every number is rounded to
SIG significant digits before it is stored, so reruns give byte-equal files.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "sim"))
sys.path.insert(0, HERE)
import spice  # noqa: E402
from char_cell import SIG  # noqa: E402  (numbers are rounded by char_cell.py)



def power_down(pins):
    """An output's power_down_function: corrupt without its own supply and
    ground; a plain shifter's X also without VDDL (A has no level then), but
    the isolation cell's X is clamped to 0 by SLEEP whatever VDDL does (its
    isolation bench, and scripts/bench/lib_function.py on the R+C netlist),
    so VDDL is not in it (as the kit's isolation cells name only their
    output's supply); a cell without A (tie: HI, LO) does not read VDDL at all."""
    return "(!VDDL+!VPWR+VGND)" if "A" in pins and "SLEEP" not in pins else "(!VPWR+VGND)"


def voltage_ranges(cell):
    """(input, output) voltage ranges of a shifter: input as the spec gives it
    for the cell (spec.input_voltage_range), output over the VDDH of the
    characterised corners."""
    cs = spice.corners("characterise").values()
    return spice.spec.input_voltage_range(cell), (min(c["vddh"] for c in cs), max(c["vddh"] for c in cs))


def brace_span(text, start):
    """(open, close): indices of the '{' at or after start and of its matching
    '}' -- the one brace-group walker for every script that reads Liberty."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return i, j
    raise ValueError("unbalanced braces")


def num(v):
    return f"{float(v):.{SIG}g}"


def table(name, tmpl, i1, i2, vals, ind):
    s = ind + f"{name} (\"{tmpl}\") {{\n"
    s += ind + f"    index_1 (\"{', '.join(num(x) for x in i1)}\");\n"
    s += ind + f"    index_2 (\"{', '.join(num(x) for x in i2)}\");\n"
    s += ind + "    values (" + (", \\\n" + ind + "            ").join(
        '"' + ", ".join(num(v) for v in row) + '"' for row in vals) + ");\n"
    return s + ind + "}\n"


PG = {
    "VDDL": ("primary_power", None),
    "VPWR": ("primary_power", "VPB"),
    "VGND": ("primary_ground", "VNB"),
    "VPB": ("nwell", None),
    "VNB": ("pwell", None),
}
WHEN = {"A0": "!A", "A1": "A", "S1A1": "A&SLEEP", "S1A0": "!A&SLEEP", "S0A0": "!A&!SLEEP", "S0A1": "A&!SLEEP"}


def cell_group(d):
    cell, pins = d["cell"], d["pins"]
    pg = [p for p in pins if p in PG]
    has_bias = "VPB" in pg and "VNB" in pg
    L = [f"    cell (\"{cell}\") {{", f"        area : {num(d['area'])};"]
    leak = d["leakage"]
    if d["kind"] == "shifter":
        vin, vout = voltage_ranges(cell)
        L += ["        is_level_shifter : true;", "        level_shifter_type : LH;",
              f"        input_voltage_range ({vin[0]}, {vin[1]});",
              f"        output_voltage_range ({vout[0]}, {vout[1]});"]
        if "SLEEP" in pins:
            L += ["        is_isolation_cell : true;"]
    # one value per input state (iso: A0/A1 are the awake states, SLEEP = 0); the cell value is their mean
    states = {k: v for k, v in leak.items() if k}
    iso = "SLEEP" in pins
    cl = sum(states.values()) / len(states) if states else leak[""]
    L += [f"        cell_leakage_power : {num(cl)};"]
    for k in sorted(states):
        when = WHEN[("S0" + k) if iso and k in ("A0", "A1") else k]
        L += ["        leakage_power () {", f"            when : \"{when}\";",
              f"            value : {num(states[k])};", "        }"]
    for p in pg:
        typ, bias = PG[p]
        L += [f"        pg_pin (\"{p}\") {{", f"            pg_type : {typ};", f"            voltage_name : \"{p}\";"]
        if typ in ("nwell", "pwell"):
            L += ["            physical_connection : device_layer;"]
        if bias and has_bias:
            L += [f"            related_bias_pin : \"{bias}\";"]
        if p == "VPWR":
            L += ["            std_cell_main_rail : true;"]
        L += ["        }"]
    ind = " " * 16
    for p in pins:
        if p in PG:
            continue
        L += [f"        pin (\"{p}\") {{"]
        if p in ("A", "SLEEP"):
            c = d["caps"][p]
            dom = "VDDL" if p == "A" else "VPWR"
            L += ["            direction : input;", f"            related_power_pin : \"{dom}\";",
                  "            related_ground_pin : \"VGND\";",
                  f"            capacitance : {num((c['rise'] + c['fall']) / 2)};",
                  f"            rise_capacitance : {num(c['rise'])};",
                  f"            fall_capacitance : {num(c['fall'])};"]
            if p == "A":
                L += ["            input_signal_level : \"VDDL\";", "            level_shifter_data_pin : true;",
                      f"            max_transition : {num(max(d['slews']))};"]
                if "SLEEP" in pins:
                    L += ["            isolation_cell_data_pin : true;"]
            else:
                L += ["            isolation_cell_enable_pin : true;",
                      f"            max_transition : {num(max(d['sleep_slews']))};"]
        elif p == "X":
            func = "(A&!SLEEP)" if "SLEEP" in pins else "A"
            L += ["            direction : output;", f"            function : \"{func}\";",
                  "            related_power_pin : \"VPWR\";", "            related_ground_pin : \"VGND\";",
                  f"            power_down_function : \"{power_down(pins)}\";",
                  f"            max_capacitance : {num(max(d['loads']))};"]
            for rp, t in d["arcs"].items():
                sl = d["slews"] if rp == "A" else d["sleep_slews"]
                tmpl = "ulvls_del_a" if rp == "A" else "ulvls_del_sleep"
                sense = "positive_unate" if rp == "A" else "negative_unate"
                L += ["            timing () {", f"                related_pin : \"{rp}\";",
                      f"                timing_sense : {sense};", "                timing_type : combinational;"]
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    L += [table(k, tmpl, sl, d["loads"], t[k], ind).rstrip("\n")]
                L += ["            }", "            internal_power () {", f"                related_pin : \"{rp}\";"]
                for k in ("rise_power", "fall_power"):
                    L += [table(k, tmpl.replace("del", "pwr"), sl, d["loads"], t[k], ind).rstrip("\n")]
                L += ["            }"]
        elif p in ("HI", "LO"):
            L += ["            direction : output;", f"            function : \"{1 if p == 'HI' else 0}\";",
                  "            related_power_pin : \"VPWR\";", "            related_ground_pin : \"VGND\";",
                  f"            power_down_function : \"{power_down(pins)}\";"]
        else:
            sys.exit(f"libfmt: no rule for pin {p} of {cell}")
        L += ["        }"]
    L += ["    }", ""]
    return "\n".join(L)


def header(corner, slews, loads, sleep_slews, lib=None, what=None):
    """Library header of one corner: units, thresholds, voltage map, operating
    conditions and the table templates (lib: the library's name, what: the
    comment saying what generated it; the leaf library's by default)."""
    c = spice.spec.corner(corner)
    lib = lib or f"sky130_ulvls__{corner}"
    what = what or ("sky130_ulvls up-shifters (VDDL -> VPWR). Generated by scripts/char/lib_assemble.py from\n"
                    "       ngspice characterisation of the Magic R+C extracted cells (scripts/char/char_cell.py)")
    vh, vl = c["vddh"], c["vddl"]
    L = [f"library (\"{lib}\") {{",
         f"    /* {what}.",
         f"       Numbers rounded to {SIG} significant digits. Slews 20-80 %, delays 50-50 %. */",
         "    technology (\"cmos\");", "    delay_model : \"table_lookup\";",
         "    time_unit : \"1ns\";", "    voltage_unit : \"1V\";", "    current_unit : \"1mA\";",
         "    leakage_power_unit : \"1nW\";", "    pulling_resistance_unit : \"1kohm\";",
         "    capacitive_load_unit (1, \"pf\");",
         "    input_threshold_pct_rise : 50;", "    input_threshold_pct_fall : 50;",
         "    output_threshold_pct_rise : 50;", "    output_threshold_pct_fall : 50;",
         "    slew_lower_threshold_pct_rise : 20;", "    slew_lower_threshold_pct_fall : 20;",
         "    slew_upper_threshold_pct_rise : 80;", "    slew_upper_threshold_pct_fall : 80;",
         "    slew_derate_from_library : 1;",
         "    default_cell_leakage_power : 0;", "    default_input_pin_cap : 0;",
         "    default_output_pin_cap : 0;", "    default_inout_pin_cap : 0;", "    default_fanout_load : 1;",
         f"    default_max_transition : {num(max(slews))};",
         "    nom_process : 1;", f"    nom_temperature : {num(c['temp'])};", f"    nom_voltage : {num(vh)};",
         f"    voltage_map (\"VPWR\", {num(vh)});", f"    voltage_map (\"VDDL\", {num(vl)});",
         "    voltage_map (\"VGND\", 0);", f"    voltage_map (\"VPB\", {num(vh)});", "    voltage_map (\"VNB\", 0);",
         f"    operating_conditions (\"{corner}\") {{", "        process : 1;",
         f"        temperature : {num(c['temp'])};", f"        voltage : {num(vh)};",
         "        tree_type : balanced_tree;", "    }", f"    default_operating_conditions : \"{corner}\";"]
    for name, sl in (("a", slews), ("sleep", sleep_slews)):
        for kind, grp in (("del", "lu_table_template"), ("pwr", "power_lut_template")):
            # a power table's slew axis is input_transition_time (OpenSTA's InternalPowerModel accepts only that
            # and total_output_net_capacitance; input_net_transition is the timing tables' name and crashes report_power)
            var1 = "input_net_transition" if kind == "del" else "input_transition_time"
            L += [f"    {grp} (\"ulvls_{kind}_{name}\") {{", f"        variable_1 : {var1};",
                  "        variable_2 : total_output_net_capacitance;",
                  f"        index_1 (\"{', '.join(num(x) for x in sl)}\");",
                  f"        index_2 (\"{', '.join(num(x) for x in loads)}\");", "    }"]
    return "\n".join(L) + "\n"
