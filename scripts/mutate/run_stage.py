#!/usr/bin/env python3
"""Mutation stage: build damaged copies of the built cells in build/mutate/ and
assert each is rejected by the check that should reject it; a clean copy of
each cell goes through the same pipeline and must pass (the control), so a
mutant counts as caught only for the damage.

usage: run_stage.py <build-dir> <outdir> [--jobs N] [--lib LIBFILE ...]
Prints the table  mutant | cell | check expected | caught | evidence  and writes
it to <outdir>/table.md. Exit 1 if any mutant is not caught or any control fails.

Mutants (see gen.py, lef_pin.py):
  m1space, polyspace -> Magic drc(full) (tap|cell|tap row) AND the kit KLayout deck
                        report the spacing rule more often than on the control (every cell)
  m1width, m1enc     -> the same for met1.1 width and met1.4 mcon enclosure (one shifter)
  <kind>_legal       -> the same four edits at the rule, one grid step on the legal
                        side: Magic and the deck report 0 (in the controls table)
  nocon, swap        -> netgen LVS (scripts/checks/lvs.sh) against the schematic fails
  fbcut              -> LVS and the post-extraction transient fail; read from the
                        results of the lvs (mutlvs) and tran stages, not re-simulated
  lefpin             -> scripts/checks/lef_check.py fails on that cell and pin
  libhalf            -> scripts/checks/lib_arc.py fails (Liberty delay halved)
  gdsonly            -> a met1 square one grid step inside met1.2 of the VGND rail in
                        the cell's delivered GDS only (gds_damage.py; its .mag untouched):
                        the drc stage (scripts/checks/drc.sh, arrangements built from
                        the cells' own GDS) fails (every cell); the same square at the
                        rule passes it (gdsonly_legal, one shifter)
"""
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from xml.etree import ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spec  # noqa: E402
LIB = spec.get("library")
SHIFT = [f"{LIB}__lsbuf_wcm_1", f"{LIB}__lsbuf_rwcm_1", f"{LIB}__lsbuf_rwcm_iso_1"]
LEAVES = SHIFT + [f"{LIB}__tie_1", f"{LIB}__tap_1", f"{LIB}__fill_1", f"{LIB}__fill_2", f"{LIB}__fill_4"]
# Magic message fragment and KLayout category of each physical mutant's rule:
# spacing cut on every leaf cell, width and enclosure cut on one shifter
DRC_RULE = {"m1space": ("(met1.2)", "m1.2"), "polyspace": ("(poly.2)", "poly.2"),
            "m1width": ("(met1.1)", "m1.1"), "m1enc": ("(met1.4)", "791_m1.4")}
EVERY_CELL = ("m1space", "polyspace")
# the same edits one grid step on the legal side (at the rule), on that shifter: must pass both
ONE_SHIFTER = f"{LIB}__lsbuf_rwcm_1"
LEGAL = [k + "_legal" for k in DRC_RULE]


def sh(cmd, env=None, log=None):
    e = dict(os.environ, **(env or {}))
    p = subprocess.run(cmd, cwd=ROOT, env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if log:
        with open(log, "w") as f:
            f.write(p.stdout)
    return p.returncode, p.stdout


def klayout_counts(gds):
    rc, out = sh(["scripts/checks/drc_klayout.sh", gds], env={"JOBS": "1"})
    if re.search(r"^KDRC \S+ deck-failed", out, re.M) or not re.search(r"^KDRC ", out, re.M):
        return None, out
    c = Counter()
    for m in re.finditer(r"^KRULE \S+ (\d+) (\S+)", out, re.M):
        c[m.group(2)] += int(m.group(1))
    return c, out


def magic_layout(kind, cell, build, out, drc):
    """gen.py + mutant.tcl; returns (dir, what, magic log text) or raises."""
    d = os.path.join(out, kind, cell)
    shutil.rmtree(d, ignore_errors=True)
    rc, txt = sh(["python3", "scripts/mutate/gen.py", kind, cell, build, d])
    if rc == 3:
        return None, txt.strip(), ""
    if rc != 0:
        raise RuntimeError(f"gen.py {kind} {cell}: {txt.strip()}")
    what = open(os.path.join(d, "what.txt")).read().strip()
    log = os.path.join(d, "magic.log")
    rc, _ = sh(["scripts/magic/run.sh", "scripts/mutate/mutant.tcl", log],
               env={"ULVLS_DIR": d, "ULVLS_CELL": cell, "ULVLS_BUILD": os.path.abspath(build),
                    "ULVLS_DRC": "1" if drc else "0"})
    text = open(log).read() if os.path.exists(log) else ""
    if rc != 0:
        raise RuntimeError(f"magic mutant.tcl {kind} {cell} failed ({log})")
    return d, what, text


def magic_drc(text):
    m = re.search(r"^DRC \S+ (\d+)$", text, re.M)
    rules = Counter()
    for r in re.finditer(r"^RULE \S+ (\d+) (.*) \(first at", text, re.M):
        rules[r.group(2)] += int(r.group(1))
    return (int(m.group(1)) if m else None), rules


def lvs(d, cell, build):
    rc, txt = sh(["scripts/magic/run.sh", "scripts/magic/extract.tcl", os.path.join(d, "extract_lvs.log")],
                 env={"ULVLS_DIR": d, "ULVLS_CELL": cell, "ULVLS_FLAVOUR": "lvs"})
    if rc != 0:
        return None, f"extraction failed: {txt.strip()}"
    rc, txt = sh(["scripts/checks/lvs.sh", cell, f"{d}/{cell}_lvs.spice",
                  f"{build}/{cell}/xschem/{cell}.spice", f"{d}/lvs"])
    line = next((l for l in txt.splitlines() if l.startswith("LVS ")), txt.strip()[-200:])
    return rc == 0, line


def job_control(cell, build, out):
    """Clean copy through the same pipeline: Magic DRC, KLayout deck, LVS must pass."""
    d, what, text = magic_layout("clean", cell, build, out, drc=True)
    n, rules = magic_drc(text)
    kc, kout = klayout_counts(f"{d}/mutrow__{cell}.gds")
    ok_l, line = lvs(d, cell, build)
    return {"cell": cell, "n": n, "rules": rules, "k": kc, "lvs": ok_l, "lvsline": line}


def job_drc(kind, cell, build, out):
    d, what, text = magic_layout(kind, cell, build, out, drc=True)
    if d is None:
        return None
    n, rules = magic_drc(text)
    kc, _ = klayout_counts(f"{d}/mutrow__{cell}.gds")
    return {"kind": kind, "cell": cell, "what": what, "n": n, "rules": rules, "k": kc}


def job_lvs(kind, cell, build, out):
    d, what, _ = magic_layout(kind, cell, build, out, drc=False)
    if d is None:
        return None
    ok, line = lvs(d, cell, build)
    return {"kind": kind, "cell": cell, "what": what, "lvs": ok, "lvsline": line}


def job_gds(cell, build, out, legal=False):
    """The drc stage on a copy of the build whose <cell>.gds alone is damaged."""
    kind = "gdsonly_legal" if legal else "gdsonly"
    d = os.path.join(out, kind, cell)
    shutil.rmtree(d, ignore_errors=True)
    rc, what = sh(["python3", "scripts/mutate/gds_damage.py", cell, build, os.path.join(d, "build")]
                  + (["--legal"] if legal else []))
    if rc != 0:
        return {"kind": kind, "cell": cell, "what": what.strip(), "rc": None, "gates": [], "rules": []}
    rc, txt = sh(["scripts/checks/drc.sh", cell], env={"ULVLS_BUILD": os.path.join(d, "build"),
                                                       "ULVLS_DRC_OUT": os.path.join(d, "drc"), "JOBS": "1"},
                 log=os.path.join(d, "drc.log"))
    gates = re.findall(rf"^GATE drc (drcrow__{cell}|drcarray) (\w+)=\S+ .* FAIL$", txt, re.M)
    rules = sorted(set(re.findall(r"^(?:RULE \S+ \d+ .*\((met1\.2)\)|KRULE \S+ \d+ (m1\.2))", txt, re.M)))
    return {"kind": kind, "cell": cell, "what": what.strip(), "rc": rc, "gates": gates, "rules": rules}


def job_lef(cell, build, out):
    d = os.path.join(out, "lefpin")
    os.makedirs(d, exist_ok=True)
    lef = os.path.join(d, f"{cell}.lef")
    rc, what = sh(["python3", "scripts/mutate/lef_pin.py", f"{build}/lef/{LIB}.lef", cell, build, lef])
    if rc != 0:
        raise RuntimeError(what.strip())
    rc, txt = sh(["python3", "scripts/checks/lef_check.py", lef, build])
    pin = re.search(r" pin (\S+) ", what).group(1)
    fail = [l for l in txt.splitlines() if l.startswith(f"LEF {cell} FAIL pin {pin} ")]
    return {"cell": cell, "what": what.strip(), "caught": rc != 0 and bool(fail),
            "evidence": fail[0] if fail else f"lef_check exit {rc}, no FAIL line for {cell} pin {pin}"}


def fbcut_rows(results):
    """The feedback-cut mutant is checked by the lvs and tran stages; read their verdicts."""
    rows = []
    for cell in SHIFT:
        log = os.path.join(results, "mutlvs", f"{cell}.log")
        txt = open(log).read() if os.path.exists(log) else ""
        m = re.search(r"^LVS \S+ FAIL .*$", txt, re.M)
        caught = "CAUGHT:" in txt and m is not None
        rows.append(("fbcut", cell, "LVS (mutlvs stage)", caught,
                     m.group(0) if caught else (f"no result {log}" if not txt else "not rejected")))
        log = os.path.join(results, "tran", f"{cell}.log")
        txt = open(log).read() if os.path.exists(log) else ""
        rej = re.findall(r"^TRAN \S+ mutant:\S+ (\S+ rejected(?: \(.*?\))?)", txt, re.M)
        bad = re.findall(r"^TRAN \S+ mutant:\S+ (\S+) FAIL not rejected", txt, re.M)
        rej = list(dict.fromkeys(rej))   # the log repeats each verdict
        caught = {r.split()[0] for r in rej} == set(spec.corners("tran")) and not bad   # every corner
        rows.append(("fbcut", cell, "post-extraction transient (tran stage)", caught,
                     "; ".join(rej) if rej else (f"no result {log}" if not txt else "not rejected")))
    return rows


def main():
    args = sys.argv[1:]
    if len(args) < 2:
        sys.exit(__doc__)
    if not os.environ.get("PDK_ROOT"):
        sys.exit("run_stage: PDK_ROOT is not set")
    build, out = args[0], os.path.abspath(args[1])
    jobs = int(args[args.index("--jobs") + 1]) if "--jobs" in args else 3
    results = os.path.join(build, "results")
    os.makedirs(out, exist_ok=True)
    cells = [c for c in LEAVES if os.path.exists(f"{build}/{c}/{c}.mag")]
    if cells != LEAVES:
        sys.exit(f"run_stage: cells not built: {sorted(set(LEAVES) - set(cells))}")
    rows, controls = [], []
    with cf.ThreadPoolExecutor(jobs) as ex:
        fut_c = {c: ex.submit(job_control, c, build, out) for c in cells}
        fut_m = [ex.submit(job_drc, k, c, build, out) for k in DRC_RULE
                 for c in (cells if k in EVERY_CELL else [ONE_SHIFTER])]
        fut_g = [ex.submit(job_drc, k, ONE_SHIFTER, build, out) for k in LEGAL]
        fut_m += [ex.submit(job_lvs, k, c, build, out) for k in ("nocon", "swap") for c in cells]
        fut_l = [ex.submit(job_lef, c, build, out) for c in SHIFT]
        fut_s = [ex.submit(job_gds, c, build, out) for c in cells] + [ex.submit(job_gds, ONE_SHIFTER, build, out, True)]
        ctrl = {c: f.result() for c, f in fut_c.items()}
        muts = [r for r in (f.result() for f in fut_m) if r is not None]
        legal = [f.result() for f in fut_g]
        lefs = [f.result() for f in fut_l]
        gdss = [f.result() for f in fut_s]
    # controls: every check the mutants rely on passes on the clean copy
    for c, r in ctrl.items():
        kn = sum(r["k"].values()) if r["k"] is not None else None
        ok_d = r["n"] == 0
        ok_k = kn == 0
        top = ", ".join(f"{m.split('(')[-1].rstrip(')')} {v}" for m, v in r["rules"].most_common(4))
        controls.append(("control", c, "Magic drc(full) = 0", ok_d, f"{r['n']} errors {top}".strip()))
        ktop = ", ".join(f"{k} {v}" for k, v in r["k"].most_common(4)) if r["k"] else ""
        controls.append(("control", c, "KLayout deck = 0", ok_k, f"{kn} items {ktop}".strip()))
        controls.append(("control", c, "LVS match", bool(r["lvs"]), r["lvsline"]))
    # the physical gates one grid step past and at each rule, for the gate table
    # (scripts/checks/gate_table.py): gate, kind, side, value fed, limit, expected, got
    physical = []
    for r in muts:
        if r["kind"] in DRC_RULE:
            mrule, krule = DRC_RULE[r["kind"]]
            mm = sum(v for k, v in r["rules"].items() if mrule in k)
            m0 = sum(v for k, v in ctrl[r["cell"]]["rules"].items() if mrule in k)
            km = (r["k"] or {}).get(krule, 0) if r["k"] is not None else None
            k0 = (ctrl[r["cell"]]["k"] or {}).get(krule, 0) if ctrl[r["cell"]]["k"] is not None else None
            for tool, caught in (("magic", mm > m0), ("klayout", km is not None and k0 is not None and km > k0)):
                physical.append((f"{tool}:{mrule.strip('()')}[{r['cell']}]", "geometry", "past", r["what"],
                                 mrule.strip("()"), "fail", "fail" if caught else "pass"))
    for r, k in zip(legal, LEGAL):
        mrule = DRC_RULE[k[:-len("_legal")]][0].strip("()")
        for tool, n in (("magic", r["n"] if r else None),
                        ("klayout", sum(r["k"].values()) if r and r["k"] is not None else None)):
            physical.append((f"{tool}:{mrule}[{ONE_SHIFTER}]", "geometry", "at the rule",
                             r["what"] if r else "no place for the edit", mrule, "pass",
                             "pass" if n == 0 else "fail"))
    for r in gdss:
        past = r["kind"] == "gdsonly"
        tools = {"magic": any(m for m, _ in r["rules"]), "klayout": any(k for _, k in r["rules"])}
        for tool in ("magic", "klayout"):
            if past:
                got = "fail" if r["rc"] == 1 and tools[tool] else "pass"
            else:
                got = "pass" if r["rc"] == 0 else "fail"
            physical.append((f"{tool}:met1.2[gds:{r['cell']}]", "geometry", "past" if past else "at the rule",
                             r["what"], "met1.2", "fail" if past else "pass", got))
    import json
    with open(os.path.join(out, "physical.json"), "w") as f:
        json.dump(physical, f, indent=1)
    for r, k in zip(legal, LEGAL):
        if r is None:
            controls.append((k, ONE_SHIFTER, "the edit applies", False, "no place for the edit (gen.py n/a)"))
            continue
        kn = sum(r["k"].values()) if r["k"] is not None else None
        controls.append((k, ONE_SHIFTER, "Magic drc(full) = 0", r["n"] == 0, f"{r['what']}; Magic {r['n']}"))
        controls.append((k, ONE_SHIFTER, "KLayout deck = 0", kn == 0, f"KLayout {kn}"))
    rc, txt = sh(["python3", "scripts/checks/lef_check.py", f"{build}/lef/{LIB}.lef", build])
    controls.append(("control", "library LEF", "lef_check pass", rc == 0,
                     "; ".join(l for l in txt.splitlines() if "FAIL" in l) or f"{txt.count(' ok (')} cells ok"))
    for r in muts:
        c, kind = r["cell"], r["kind"]
        if kind in DRC_RULE:
            mrule, krule = DRC_RULE[kind]
            cm = ctrl[c]["rules"]
            mm = sum(v for k, v in r["rules"].items() if mrule in k)
            m0 = sum(v for k, v in cm.items() if mrule in k)
            km = r["k"].get(krule, 0) if r["k"] is not None else None
            k0 = ctrl[c]["k"].get(krule, 0) if ctrl[c]["k"] is not None else None
            rows.append((kind, c, f"Magic drc(full) {mrule.strip('()')}", mm > m0,
                         f"{r['what']}; Magic {mrule.strip('()')} {mm} (control {m0})"))
            rows.append((kind, c, f"KLayout deck {krule}", km is not None and k0 is not None and km > k0,
                         f"KLayout {krule} {km} (control {k0})"))
        else:
            rows.append((kind, c, "LVS fails", r["lvs"] is False, f"{r['what']}; {r['lvsline']}"))
    rows += fbcut_rows(results)
    for r in gdss:
        fails = sorted({f"{lay} {met}" for lay, met in r["gates"]})
        if r["kind"] == "gdsonly":
            caught = r["rc"] == 1 and any(lay.startswith("drcrow__") for lay, _ in r["gates"]) and len(r["rules"]) > 0
            rows.append(("gdsonly", r["cell"], "drc stage (cells' own GDS) fails", caught,
                         f"{r['what']}; drc.sh exit {r['rc']}; failed: {', '.join(fails) or 'none'}"))
        else:
            controls.append(("gdsonly_legal", r["cell"], "drc stage passes", r["rc"] == 0,
                             f"{r['what']}; drc.sh exit {r['rc']}; failed: {', '.join(fails) or 'none'}"))
    for r in lefs:
        rows.append(("lefpin", r["cell"], "lef_check fails", r["caught"], f"{r['what']}; {r['evidence']}"))
    # Liberty mutants (lib_arc.py from the characterisation work), when present
    libs = [a for i, a in enumerate(args) if i > 0 and args[i - 1] == "--lib"]
    for lib in libs:
        for r in lib_rows(lib, build, out, jobs):
            (controls if r[0] == "control" else rows).append(r)
    table = ["| mutant | cell | check expected to catch it | caught | evidence |", "|---|---|---|---|---|"]
    for kind, c, chk, ok, ev in rows:
        table.append(f"| {kind} | {c} | {chk} | {'yes' if ok else 'NO'} | {ev} |")
    table += ["", "| control | cell | must pass | passes | evidence |", "|---|---|---|---|---|"]
    for kind, c, chk, ok, ev in controls:
        table.append(f"| {kind} | {c} | {chk} | {'yes' if ok else 'NO'} | {ev} |")
    nm, nc = sum(1 for r in rows if not r[3]), sum(1 for r in controls if not r[3])
    table += ["", f"{len(rows) - nm} of {len(rows)} mutants caught; {len(controls) - nc} of {len(controls)} controls pass"]
    text = "\n".join(table) + "\n"
    print(text)
    with open(os.path.join(out, "table.md"), "w") as f:
        f.write(text)
    sys.exit(1 if nm or nc else 0)


def lib_rows(lib, build, out, jobs):
    import libmut   # noqa: E402  (scripts/mutate/libmut.py)
    return libmut.rows(lib, build, out, jobs, sh)


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    main()
