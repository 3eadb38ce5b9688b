#!/usr/bin/env python3
"""The flow runs with the spec's values: compare what is really in use with
spec/sky130_ulvls.yaml. Each mode reads files the flow wrote or reads, with a
reader of its own (not the writers' code), and prints one line per value.

usage: spec_use.py liberty <file.lib>...     committed Liberty: name/corner, nom_voltage, nom_temperature,
                                             operating_conditions, voltage_map, default_max_transition,
                                             pin max_transition / max_capacitance, voltage ranges
       spec_use.py libset <dir>              the corners of the Liberty files in <dir> are the spec's
       spec_use.py char <cell-build-dir>...  the corners the characteriser ran (its fragments) are the
                                             spec's, and every deck it ran has the corner's model,
                                             temperature and supplies
       spec_use.py sdc <file.sdc> <netlist.v> <top>
                                             OpenSTA reads the SDC (with the kit's typical Liberty and
                                             ours) and writes it back; clock, delays, input transition,
                                             load, derates, max_transition against block:
       spec_use.py sta <dir>                 what the block STA read: <dir>/corners.txt (Liberty and
                                             parasitic corner per library corner) and <dir>/in_use.sdc
       spec_use.py rc <dir>                  each <dir>/<rc>.rules names the spec's deck for that corner
Exit 1 on any difference, 2 on bad usage.
"""
import glob
import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "scripts", "bench"))
import libread  # noqa: E402  (a Liberty reader that is not the writer's code)
import spec  # noqa: E402

LIB = spec.get("library")
_bad = []


def same(a, b):
    """Equal to the printed precision (write_sdc prints 4 decimals, Liberty 4 digits)."""
    return a is not None and abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(b)))


def expect(what, got, want):
    ok = same(got, want) if isinstance(want, (int, float)) and not isinstance(want, bool) else got == want
    print(f"SPEC {'ok  ' if ok else 'FAIL'} {what}: {got} (spec {want})")
    if not ok:
        _bad.append(what)


# ------------------------------------------------------------------ Liberty
def num(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def pins(group):
    """Every pin and bus group below a group (a bus carries its bits' limits)."""
    return [g for g in group.groups if g.kind in ("pin", "bus")] + [p for g in group.groups for p in pins(g)]


def liberty(files):
    """Each file read with the bench's Liberty reader (scripts/bench/libread.py,
    not the writer's code); values compared in SI units."""
    ch = spec.get("characterisation")
    for f in files:
        base = os.path.basename(f)
        try:
            lib = libread.read(f)
        except (ValueError, IndexError) as e:
            expect(f"{base} readable", str(e), "a Liberty library")
            continue
        name = lib.name
        corner = name.split("__", 1)[1] if "__" in name else None
        run = "bank_liberty" if name.startswith(f"{LIB}_bank__") else "characterise"
        expect(f"{base} library name", name, f"{os.path.splitext(base)[0]}")
        if corner not in spec.corners(run):
            expect(f"{base} corner in runs.{run}", corner, " | ".join(spec.corners(run)))
            continue
        c = spec.corner(corner)
        u = libread.units(lib)
        vout = (min(x["vddh"] for x in spec.corners("characterise").values()),
                max(x["vddh"] for x in spec.corners("characterise").values()))
        expect(f"{base} nom_voltage", num(lib.attrs.get("nom_voltage")), c["vddh"])
        expect(f"{base} nom_temperature", num(lib.attrs.get("nom_temperature")), c["temp"])
        ocs = {g.name: g for g in lib.find("operating_conditions")}
        expect(f"{base} operating_conditions", sorted(ocs), [corner])
        oc = ocs[corner].attrs if corner in ocs else {}
        expect(f"{base} operating_conditions temperature", num(oc.get("temperature")), c["temp"])
        expect(f"{base} operating_conditions voltage", num(oc.get("voltage")), c["vddh"])
        expect(f"{base} default_operating_conditions", lib.attrs.get("default_operating_conditions"), corner)
        vmap = {a[0]: num(a[1]) for a in lib.complex.get("voltage_map", []) if len(a) == 2}
        want = {"VPWR": c["vddh"], "VDDL": c["vddl"], "VGND": 0.0, "VPB": c["vddh"], "VNB": 0.0}
        expect(f"{base} voltage_map names", sorted(vmap), sorted(want))
        for k, v in want.items():
            expect(f"{base} voltage_map {k} (V)", None if vmap.get(k) is None else vmap[k] * u["v"], v)
        dmt = num(lib.attrs.get("default_max_transition"))
        expect(f"{base} default_max_transition (s)", None if dmt is None else dmt * u["t"], max(ch["slews"]))
        for cell in lib.find("cell"):
            rng = cell.complex.get("input_voltage_range")
            if rng:
                expect(f"{base} {cell.name} input_voltage_range", tuple(map(float, rng[0])),
                       spec.input_voltage_range(cell.name))
                rng = cell.complex.get("output_voltage_range")
                expect(f"{base} {cell.name} output_voltage_range", rng and tuple(map(float, rng[0])), tuple(vout))
            for pin in pins(cell):
                p = re.sub(r"\[\d+\]$", "", pin.name)
                limit = {"A": ("max_transition", u["t"], max(ch["slews"])),
                         "SLEEP": ("max_transition", u["t"], max(ch["sleep_slews"])),
                         "X": ("max_capacitance", u["c"], max(ch["loads"]))}.get(p)
                if limit:
                    v = num(pin.attrs.get(limit[0]))
                    expect(f"{base} {cell.name} pin {pin.name} {limit[0]} (SI)", None if v is None else v * limit[1],
                           limit[2])


def libset(d):
    for prefix, run in ((f"{LIB}__", "characterise"), (f"{LIB}_bank__", "bank_liberty")):
        got = sorted(os.path.basename(f)[len(prefix):-4] for f in glob.glob(os.path.join(d, prefix + "*.lib")))
        expect(f"{d}/{prefix}<corner>.lib corners", got, sorted(spec.corners(run)))


# ------------------------------------------------------------------ characterisation
def char(dirs):
    for d in dirs:
        cell = os.path.basename(os.path.normpath(d))
        # a leaf cell: char/<corner>.json and its decks in char/<corner>_runs/; a bank
        # macro (scripts/char/bank_char.py): its parts in char/<corner>/, decks below
        bank = cell.startswith(f"{LIB}__bank")
        want = spec.corners("bank_liberty" if bank else "characterise")
        if bank:
            frags = sorted(os.path.basename(os.path.dirname(f))
                           for f in glob.glob(os.path.join(d, "char", "*", "leak.json")))
        else:
            frags = sorted(os.path.basename(f)[:-5] for f in glob.glob(os.path.join(d, "char", "*.json")))
        expect(f"{cell} corners characterised", frags, sorted(want))
        for k in frags:
            frag = json.load(open(os.path.join(d, "char", k, "leak.json") if bank
                                  else os.path.join(d, "char", k + ".json")))
            expect(f"{cell} {k} fragment corner", frag.get("corner"), k)
            if k not in want:
                continue
            c = spec.corner(k)
            # the decks ngspice ran (filled templates: no @KEY@ left)
            decks = [f for f in sorted(glob.glob(os.path.join(d, "char", k if bank else k + "_runs", "**", "*.spice"),
                                                 recursive=True)) if "@" not in open(f).read()]
            seen = {}
            for deck in decks:
                t = open(deck).read()
                lib = re.search(r"^\.lib\s+\S+\s+(\w+)", t, re.M)
                temp = re.search(r"^\.temp\s+(\S+)", t, re.M)
                vh = re.search(r"\bvh=([-+0-9.eE]+)", t) or re.search(r"^VH\s+\S+\s+\S+\s+([-+0-9.eE]+)", t, re.M)
                vl = re.search(r"\bvl=([-+0-9.eE]+)", t) or re.search(r"^VL\s+\S+\s+\S+\s+([-+0-9.eE]+)", t, re.M)
                got = {"model": lib and lib.group(1), "temperature": temp and num(temp.group(1)),
                       "VDDH": vh and num(vh.group(1)), "VDDL": vl and num(vl.group(1))}
                want_v = {"model": c["process"], "temperature": c["temp"], "VDDH": c["vddh"], "VDDL": c["vddl"]}
                for key, val in got.items():
                    if not (same(val, want_v[key]) if key != "model" else val == want_v[key]):
                        expect(f"{cell} {os.path.relpath(deck, d)} {key}", val, want_v[key])
                    seen[key] = val
            if not decks and frag.get("kind") == "phys":
                print(f"SPEC ok   {cell} {k}: no device, nothing to simulate")
                continue
            print(f"SPEC {'ok  ' if decks else 'FAIL'} {cell} {k}: {len(decks)} decks ran, "
                  + " ".join(f"{key} {val}" for key, val in seen.items()))
            if not decks:
                _bad.append(f"{cell} {k}: no deck")


# ------------------------------------------------------------------ SDC
def ports_of(line):
    """Port names of a write_sdc line: get_ports {a_l[0]} (braced) or get_ports name."""
    return [a or b for a, b in re.findall(r"get_ports \{([^}]*)\}|get_ports (\w+)", line)]


def sdc_values(path):
    """The constraints of a write_sdc file: {key: [values]} (one value per port/line)."""
    v = {}
    for line in open(path):
        t = line.split()
        if not t or t[0].startswith("#"):
            continue
        if t[0] == "create_clock":
            v.setdefault("clock", []).append((t[t.index("-name") + 1], float(t[t.index("-period") + 1]),
                                             ports_of(line)))
        elif t[0] in ("set_input_delay", "set_output_delay", "set_input_transition"):
            port = ports_of(line)
            v.setdefault(t[0], {})[port[0] if port else "?"] = float(t[1])
        elif t[0] == "set_load":
            port = ports_of(line)
            v.setdefault("set_load", {})[port[0] if port else "?"] = float(t[t.index("-pin_load") + 1]
                                                                           if "-pin_load" in t else t[1])
        elif t[0] == "set_timing_derate":
            key = "early" if "-early" in t else "late" if "-late" in t else "?"
            v.setdefault("derate", {}).setdefault(key, []).append(float(t[-1]))
    return v


def check_sdc(path, ports, label=None):
    """Compare a write_sdc file with block: of the spec; ports = {"in": [...], "out": [...]}."""
    b = spec.get("block")
    v = sdc_values(path)
    path = label or path
    clk = b["clock"]
    clocks = v.get("clock", [])
    expect(f"{path} clocks", [(n, p) for n, _, p in clocks], [(clk["name"], [clk["port"]])])
    expect(f"{path} clock period", clocks[0][1] if clocks else None, float(clk["period"]))
    ins = [p for p in ports["in"] if p != clk["port"]]
    for key, want, plist in (("set_input_delay", b["input_delay"], ins),
                             ("set_input_transition", b["input_transition"], ins),
                             ("set_output_delay", b["output_delay"], ports["out"]),
                             ("set_load", b["output_load"], ports["out"])):
        got = v.get(key, {})
        if sorted(got) == sorted(plist):
            print(f"SPEC ok   {path} {key} on all {len(plist)} ports it applies to")
        else:
            expect(f"{path} {key} ports", sorted(got), sorted(plist))
        for val in sorted(set(got.values())):
            expect(f"{path} {key}", val, float(want))
    for k in ("early", "late"):
        for val in v.get("derate", {}).get(k, [None]):
            expect(f"{path} timing derate {k}", val, float(b["derate"][k]))


STA_READ = """
read_liberty {kit}
foreach l {{{ours}}} {{ read_liberty $l }}
read_verilog {net}
link_design {top}
read_sdc {sdc}
write_sdc {out}
foreach p [get_ports -filter "direction == input"] {{ puts "PORT in [get_full_name $p]" }}
foreach p [get_ports -filter "direction == output"] {{ puts "PORT out [get_full_name $p]" }}
"""


def sdc(path, net, top):
    """OpenSTA reads the SDC and writes it back; the values it holds are compared."""
    c = spec.corner(spec.get("block.flow_corner"))
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                       c["kit_liberty"] + ".lib")
    ours = " ".join(os.path.join(ROOT, "liberty", f"{p}__{c['name']}.lib") for p in (LIB, LIB + "_bank"))
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "read_back.sdc")
        tcl = os.path.join(tmp, "read.tcl")
        open(tcl, "w").write(STA_READ.format(kit=kit, ours=ours, net=os.path.abspath(net), top=top,
                                             sdc=os.path.abspath(path), out=out))
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], capture_output=True, text=True)
        log = p.stdout + p.stderr
        if p.returncode or not os.path.exists(out) or re.search(r"^Error", log, re.M):
            print(f"SPEC FAIL OpenSTA could not read {path}:\n{log[-2000:]}")
            _bad.append("sta")
            return
        ports = {"in": [], "out": []}
        for d, n in re.findall(r"^PORT (in|out) (\S+)", log, re.M):
            ports[d].append(n)
        print(f"SPEC {path} as OpenSTA reads it ({len(ports['in'])} inputs, {len(ports['out'])} outputs)")
        check_sdc(out, ports, label=f"{path} (read back)")


def sta(d):
    """What the block STA read: corners.txt and in_use.sdc in its output dir."""
    want = spec.corners("block_sta")
    got = {}
    for line in open(os.path.join(d, "corners.txt")):
        t = line.split()
        if t and t[0] == "corner":
            got[t[1]] = dict(zip(t[2::2], t[3::2]))
    expect(f"{d}/corners.txt library corners", list(got), list(want))
    rules = spec.get("rc_corners")
    for name, c in want.items():
        g = got.get(name, {})
        expect(f"block STA {name} parasitic corner", g.get("rc"), c["rc"])
        expect(f"block STA {name} SPEF", g.get("spef"), f"{c['rc']}.spef")
        expect(f"block STA {name} kit Liberty", g.get("kit"), c["kit_liberty"] + ".lib")
        kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                           c["kit_liberty"] + ".lib")
        # the library-level attribute from the head of the kit's file (a 12 MB Liberty
        # need not be parsed whole for it)
        with open(kit) as fh:
            m = re.search(r"^\s*default_max_transition\s*:\s*([-+0-9.eE]+)\s*;", fh.read(20000), re.M)
        expect(f"{c['kit_liberty']} default_max_transition (the block relies on)",
               num(m and m.group(1)), float(spec.get("block.max_transition")))
        if c["rc"] not in rules:
            expect(f"spec rc_corners has {c['rc']}", None, c["rc"])
    sdcf = os.path.join(d, "in_use.sdc")
    v = sdc_values(sdcf)
    ports = {"in": sorted(set(v.get("set_input_delay", {})) | {spec.get("block.clock.port")}),
             "out": sorted(v.get("set_output_delay", {}))}
    check_sdc(sdcf, ports)


def rc(d):
    for name, deck in spec.get("rc_corners").items():
        f = os.path.join(d, f"{name}.rules")
        if os.path.exists(f):
            t = open(f).read().split()
            expect(f"{f} deck", t[t.index("rules") + 1] if "rules" in t else None, deck)
    used = sorted({c["rc"] for c in spec.corners("block_sta").values()})
    expect(f"{d} parasitic corners extracted", sorted(os.path.basename(f)[:-6] for f in glob.glob(
        os.path.join(d, "*.rules"))), used)


def main(argv):
    if len(argv) < 2:
        print(__doc__)
        return 2
    mode, args = argv[0], argv[1:]
    try:
        if mode == "liberty":
            liberty(args)
        elif mode == "libset" and len(args) == 1:
            libset(args[0])
        elif mode == "char":
            char(args)
        elif mode == "sdc" and len(args) == 3:
            sdc(*args)
        elif mode == "sta" and len(args) == 1:
            sta(args[0])
        elif mode == "rc" and len(args) == 1:
            rc(args[0])
        else:
            print(__doc__)
            return 2
    except (OSError, spec.SpecError) as e:
        print(f"SPEC FAIL {e}")
        return 1
    print(f"SPEC {mode}: {'FAIL ' + str(len(_bad)) + ' differences' if _bad else 'all values as the spec'}")
    return 1 if _bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
