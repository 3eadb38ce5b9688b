#!/usr/bin/env python3
"""A committed report is what its command writes at this checkout (spec:
reports). A report that records its inputs ("Inputs (sha256, 16 hex): ...")
must name every input of its spec entry with the digest of this checkout's
file; a report marked remake is written again by its command into the work
folder and must equal the committed one.

usage: report_inputs.py <report.md> <work-dir>
       report_inputs.py digests <report.md>     (the line a generator writes)
       report_inputs.py stale <report.md> <copy.md>   (a copy whose first recorded digest differs)
"""
import hashlib
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spec  # noqa: E402

LINE = "Inputs (sha256, 16 hex): "


def entry(report):
    rel = os.path.relpath(os.path.abspath(report), ROOT) if os.path.isabs(report) else report
    for e in spec.load().get("reports", []):
        if e["file"] == rel or os.path.basename(e["file"]) == os.path.basename(report):
            return e
    raise spec.SpecError(f"no entry of reports: in the spec for {report}")


def path(p):
    if p.startswith("$PDK_ROOT/"):
        root = os.environ.get("PDK_ROOT")
        if not root:
            sys.exit("report_inputs: PDK_ROOT is not set")
        return os.path.join(root, p[len("$PDK_ROOT/"):])
    return os.path.join(ROOT, p)


def digest(p):
    f = path(p)
    if not os.path.isfile(f):
        return None
    return hashlib.sha256(open(f, "rb").read()).hexdigest()[:16]


def digests(report):
    """The line a generator writes into its report: every input with its digest."""
    return LINE + ", ".join(f"`{p}` {digest(p) or 'missing'}" for p in entry(report)["inputs"]) + "."


def check(report, work):
    e = entry(report)
    bad = 0
    if e.get("remake"):
        os.makedirs(work, exist_ok=True)
        out = os.path.join(work, os.path.basename(report))
        cmd = e["command"].split()
        cmd[-1] = out if cmd[-1] == e["file"] else cmd[-1]
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        if r.returncode or not os.path.isfile(out):
            print(f"REPORT {report} FAIL: `{' '.join(cmd)}` failed: {r.stderr.strip()[-300:]}")
            return 1
        same = open(out).read() == open(report).read()
        print(f"REPORT {report}: remade by `{e['command']}` into {out}: "
              + ("equal to the committed one ok" if same else "differs from the committed one FAIL (commit the remade one)"))
        return 0 if same else 1
    text = open(report).read()
    m = re.search(re.escape(LINE) + r"(.*)", text)
    if not m:
        print(f"REPORT {report} FAIL: no line '{LINE.strip()}': which inputs it was made from is not said")
        return 1
    have = dict((p, d) for p, d in re.findall(r"`([^`]+)` ([0-9a-f]{16}|missing)", m.group(1)))
    for p in e["inputs"]:
        now = digest(p)
        if p not in have:
            print(f"REPORT {report} FAIL: input {p} not recorded")
            bad += 1
        elif now is None:
            print(f"REPORT {report} FAIL: input {p} missing in this checkout (build it first)")
            bad += 1
        elif have[p] != now:
            print(f"REPORT {report} FAIL: made from {p} {have[p]}, this checkout's is {now}: run `{e['command']}`")
            bad += 1
    for p in set(have) - set(e["inputs"]):
        print(f"REPORT {report} FAIL: records {p}, which its spec entry does not list")
        bad += 1
    print(f"REPORT {report}: {len(e['inputs'])} inputs, {bad} differing from this checkout "
          f"({'ok' if not bad else 'FAIL'}; made by `{e['command']}`)")
    return 1 if bad else 0


def stale(report, out):
    text = open(report).read()
    m = re.search(re.escape(LINE) + r"`[^`]+` ([0-9a-f]{16})", text)
    if not m:
        sys.exit(f"report_inputs: no recorded digest in {report}")
    d = m.group(1)
    new = d[:-1] + ("0" if d[-1] != "0" else "1")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    open(out, "w").write(text[:m.start(1)] + new + text[m.end(1):])
    print(f"report_inputs: {out}: first recorded digest {d} -> {new}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "stale":
        stale(*sys.argv[2:])
        sys.exit(0)
    if len(sys.argv) == 3 and sys.argv[1] == "digests":
        print(digests(sys.argv[2]))
        sys.exit(0)
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(check(*sys.argv[1:]))
