#!/usr/bin/env python3
"""Every gate seen to fail just past its limit and to pass just inside it.

usage: gate_table.py <results-dir> <work-dir> [physical.json]

1. Value gates: every limit row of the spec, for every check that reads it and
   every cell and corner it names, is fed one step past its limit and one step
   inside it (steps: in the spec, by the row's kind); upper and lower bounds
   on their own side, a two-sided tolerance on both sides (+/-(tol + step)
   must fail, +/-(tol - step) must pass), a count of limit + 1 must fail.
   Each case goes through the comparison every check calls (spec.gate) and
   through the gate command of the shell and Tcl checks (spec.gate_cli, what
   `spec.py gate` runs); both must give the expected verdict.
2. Match gates: netgen's report of a leaf shifter as this run wrote it must
   pass scripts/checks/lvs_verdict.py, and each copy damaged in one way (no
   unique match, a bad net, a property error, a pin error) must fail it.
3. Equality gates: scripts/checks/lib_equal.py on the committed library LEF
   and typical Liberty against themselves (pass), against a copy with one
   character changed and a copy with one number changed in its last printed
   digit (each must fail).
4. Physical gates (physical.json of the mutate stage, scripts/mutate/run_stage.py):
   met1 spacing, poly spacing, met1 width and mcon enclosure one grid step past
   the rule, each caught by Magic drc(full) and by the kit KLayout deck, and
   the same edits at the rule passing both.
Prints one table (gate, kind, side, value fed, limit, expected, got), writes
it to <work-dir>/table.md and one <results-dir>/<n>.pass|.fail per row, so
that every row counts as a test. Exit 1 if any row is not as expected.
"""
import json
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
import lvs_verdict  # noqa: E402
import spec  # noqa: E402

ROOT = spec.ROOT
LIB = spec.get("library")


def instances(r):
    """(check, cell, corner) of a row: every check it names, every cell and corner
    (None where the row applies to all and the gate takes no cell or corner)."""
    if r["cells"] == "all" and r["corners"] == "all":
        return [(c, None, None) for c in r["checks"]]
    cells = [None] if r["cells"] == "all" else spec._cells(r["cells"])
    corners = list(spec.corners()) if r["corners"] == "all" else r["corners"]
    return [(ch, c, k) for ch in r["checks"] for c in cells for k in corners]


def cases(r):
    """(side, value fed, expected pass) of a row: one step past, one step inside."""
    v, s, op = float(r["value"]), spec.step(r), r["op"]
    if op == "abs<=" and v == 0:          # a zero tolerance (an equality count): one step off fails
        return [("past", s, False), ("at", 0.0, True)]
    if op == "abs<=":
        return [("+past", v + s, False), ("-past", -(v + s), False),
                ("+inside", v - s, True), ("-inside", -(v - s), True)]
    if op in ("<", "<="):
        return [("upper past", v + s, False), ("upper inside", v - s, True)]
    if op in (">", ">="):
        return [("lower past", v - s, False), ("lower inside", v + s, True)]
    if op == "==":
        return [("past", v + s, False), ("at", v, True)]
    raise ValueError(f"no cases for operator {op}")


def value_rows():
    out = []
    for r in spec.rows():
        for check, cell, corner in instances(r):
            for side, fed, want in cases(r):
                ok = spec.gate(r, fed)[0]
                lines = []
                # the shell/Tcl gate command judges every row of check/metric for this cell and corner
                nbad = spec.gate_cli(check, r["metric"], fed, cell, corner, out=lines.append, keep=False)
                # the command's verdict on the limit: ok / STALE meet it, FAIL / UNMET break it
                # (a gate on the unmet list reports UNMET and STALE instead of FAIL and ok)
                states = {l.rsplit(" ", 1)[-1] for l in lines}
                cli_ok = not states & {"FAIL", "UNMET"} and (nbad == 0 or states == {"STALE"})
                got = "pass" if ok and cli_ok else "fail" if not ok and not cli_ok else "disagree"
                where = "/".join(x.replace(LIB + "__", "") for x in (cell, corner) if x)
                op = "|v| <=" if r["op"] == "abs<=" else r["op"]
                out.append((f"{check}:{r['metric']}{'[' + where + ']' if where else ''}", r["kind"], side,
                            f"{fed:.6g}", f"{op} {r['value']:g} {r.get('unit', '')}".strip(),
                            "pass" if want else "fail", got + ("" if states <= {"ok", "FAIL"} else
                                                              f" ({'/'.join(sorted(states))})")))
    return out


def match_rows(work):
    """lvs_verdict.py on this run's report of a leaf shifter and on damaged copies."""
    cell = f"{LIB}__lsbuf_rwcm_1"
    rep = os.path.join(ROOT, "build", cell, "lvs.txt")
    if not os.path.isfile(rep):
        return [(f"lvs:report[{cell}]", "match", "clean", rep, "match uniquely", "pass", "fail (no report)")]
    text = open(rep).read()
    js = json.load(open(os.path.splitext(rep)[0] + ".json"))
    top = dict(js[-1])
    bad_js = js[:-1] + [dict(top, badnets=list(top.get("badnets", [])) + [[["net", "NX"], ["net", "NY"]]])]
    final = "Final result: Circuits match uniquely."
    damaged = [
        ("clean", text, js, True),
        ("no unique match", text.replace(final, "Final result: Netlists do not match."), js, False),
        ("one bad net (JSON)", text, bad_js, False),
        ("property error", text.replace(final, "Property errors were found.\n\n" + final), js, False),
        ("pin error", text.replace(final, "Top level cell failed pin matching.\n\n" + final), js, False),
    ]
    out = []
    for what, t, j, want in damaged:
        if what != "clean" and t == text and j is js:
            out.append((f"lvs:report[{cell}]", "match", what, "(damage not applied)", "", "fail", "error"))
            continue
        ok, line = lvs_verdict.verdict(cell, t, j)
        out.append((f"lvs:report[{cell.replace(LIB + '__', '')}]", "match", what, "netgen report",
                    "match uniquely, 0 mismatches / property / pin errors", "pass" if want else "fail",
                    "pass" if ok else "fail"))
    return out


def last_digit(text):
    """The first number with a fractional part (a Liberty or LEF value) changed in its last digit."""
    m = re.search(r"(?<![\w.])(\d+\.\d*?)(\d)(?![\w.])", text.split("\n", 40)[-1])
    if not m:
        return None
    off = len(text) - len(text.split("\n", 40)[-1])
    d = str((int(m.group(2)) + 1) % 10)
    return text[:off + m.start(2)] + d + text[off + m.end(2):]


def equality_rows(work):
    """lib_equal.py (the committed-vs-regenerated check) on the committed files and copies."""
    out = []
    os.makedirs(work, exist_ok=True)
    for f in (f"lef/{LIB}.lef", f"liberty/{LIB}__{next(iter(spec.corners('characterise')))}.lib"):
        src = os.path.join(ROOT, f)
        text = open(src).read()
        i = text.index("\n", len(text) // 2) + 1            # a line in the middle: one character changed
        one_char = text[:i] + ("#" if text[i] != "#" else "%") + text[i + 1:]
        for what, new, want in (("identical", text, True), ("one character changed", one_char, False),
                                ("one number, last digit", last_digit(text), False)):
            if new is None:
                out.append((f"lib_equal:{f}", "equality", what, "-", "", "fail", "error (no number)"))
                continue
            cp = os.path.join(work, what.replace(" ", "_").replace(",", "") + "_" + os.path.basename(f))
            open(cp, "w").write(new)
            p = subprocess.run([sys.executable, os.path.join(HERE, "lib_equal.py"), f"{cp}={src}"],
                               capture_output=True, text=True)
            out.append((f"lib_equal:{f}", "equality", what, f"copy, {what}", "0 differing lines",
                        "pass" if want else "fail", "pass" if p.returncode == 0 else "fail"))
    return out


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    res, work = sys.argv[1:3]
    shutil.rmtree(res, ignore_errors=True)
    os.makedirs(res)
    rows = value_rows() + match_rows(work) + equality_rows(os.path.join(work, "equal"))
    if len(sys.argv) == 4:
        phys = [tuple(r) for r in json.load(open(sys.argv[3]))]
        rows += phys or [("physical gates", "geometry", "-", "-", "-", "pass", "fail (none in the file)")]
    head = ("gate", "kind", "side", "value fed", "limit", "expected", "got")
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    bad = 0
    kinds = {}
    for n, r in enumerate(rows, 1):
        good = r[6].split()[0] == r[5]
        bad += not good
        kinds.setdefault(r[1], [0, 0])[0 if good else 1] += 1
        lines.append("| " + " | ".join(r) + " |")
        open(os.path.join(res, f"{n:04d}.{'pass' if good else 'fail'}"), "w").write(" | ".join(r) + "\n")
    text = "\n".join(lines) + "\n"
    open(os.path.join(work, "table.md"), "w").write(text)
    print(text, end="")
    print("GATES per kind: " + ", ".join(f"{k} {g + b} ({b} wrong)" for k, (g, b) in sorted(kinds.items())))
    print(f"GATES {len(rows)} rows, {bad} not as expected (table {os.path.join(work, 'table.md')})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
