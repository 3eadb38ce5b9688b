#!/usr/bin/env python3
"""Everything the library promises is built and checked, or on the list (issue 26).

The spec's promises: (spec/sky130_ulvls.yaml) names every item with the
evidence that it is built and checked; spec/unmet.yaml (unbuilt:) has one row
per promised item that is not. Read after every other stage of make test.

usage: promises.py check [--spec S] [--unmet U] [--results DIR] [--stages "A B ..."] [--record] [--clean]
         one line per promised item (id, built-and-checked or not-built with the
         evidence missing), each failure, a summary. Exit 1 on: an item neither
         built and checked nor on U's unbuilt: list; a row there for an item built
         and checked (stale); a row for an id the spec does not promise; a row
         without what/target/measured/check; an id twice.
         --stages: make's STAGES (default: the stages scripts/run_tests.sh
         recorded a verdict for); --record: keep each item's verdict for
         scripts/unmet.py print; --clean: fail only on failures the real spec and
         list (the defaults) do not have, so a damaged copy is caught by its damage
       promises.py damage <kind> <outdir> [--results DIR] [--stages "A B ..."]
         write <outdir>/sky130_ulvls.yaml and <outdir>/unmet.yaml, the real ones with one damage:
           extra_cell   the spec promises one more cell (first family) that nothing builds, no row for it
           row_removed  the list without its first unbuilt row
           stale_row    the list with a row for the first item built and checked in this run
           unknown_row  the list with a row for an id the spec does not promise
Exit 2 on a bad promises: section (unknown field, family or view).
"""
import argparse
import glob
import itertools
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import spec  # noqa: E402

ROOT = spec.ROOT
FIELD = re.compile(r"\{(\w+)\}")
ROW_FIELDS = ("what", "target", "measured", "check")
# how each kind of view file declares a cell (holds:), by suffix
DECLARES = {".lib": r'^\s*cell\s*\(\s*"?{}"?\s*\)', ".lef": r"^\s*MACRO\s+{}\s*$", ".v": r"^\s*module\s+{}\b"}


class PromiseError(ValueError):
    """A bad promises: section."""


def fill(t, var):
    """Copies of template t (str, list or dict), one per combination of the
    list-valued fields it names; every {field} must be known."""
    names = sorted(set(FIELD.findall(str(t))))
    for n in names:
        if n not in var:
            raise PromiseError(f"unknown field {{{n}}} in {t}")
    lists = [n for n in names if isinstance(var[n], list)]
    out = []
    for combo in itertools.product(*(var[n] for n in lists)):
        v = dict(var, **dict(zip(lists, combo)))
        out.append(_sub(t, v))
    return out


def _sub(t, v):
    if isinstance(t, str):
        return FIELD.sub(lambda m: str(v[m.group(1)]), t)
    if isinstance(t, list):
        return [_sub(x, v) for x in t]
    if isinstance(t, dict):
        return {k: _sub(x, v) for k, x in t.items()}
    return t


class Promises:
    """The promised items of a spec: (id, check, evidence templates, fields)."""

    def __init__(self, path):
        self.spec = spec.load(path)
        self.p = self.spec.get("promises")
        if not self.p:
            raise PromiseError(f"no promises: in {path}")
        self.fam = self.p.get("families") or {}

    def field(self, name):
        """The field a family's members fill (the one key of each:)."""
        if name not in self.fam:
            raise PromiseError(f"unknown family '{name}'; families: {' '.join(self.fam)}")
        (field, _), = self.fam[name]["each"].items()
        return field

    def members(self, name):
        """A family's members, each a dict of fields."""
        field = self.field(name)
        return [m if isinstance(m, dict) else {field: m} for m in self.resolve(self.fam[name]["each"][field])]

    def resolve(self, v):
        """{families: [...]} -> the members' names (each its family's field), else v."""
        if isinstance(v, dict) and "families" in v:
            return [m[self.field(f)] for f in v["families"] for m in self.members(f)]
        return v

    def views(self, name):
        """Evidence templates of a family's views (its kind's, by name)."""
        f = self.fam[name]
        kind = (self.p.get("views") or {}).get(f.get("kind"), {})
        out = []
        for v in f.get("views", []):
            if v not in kind:
                raise PromiseError(f"family {name}: unknown view '{v}' of kind '{f.get('kind')}'")
            out += kind[v]
        return out

    def fields(self, name, m):
        """A member's fields, with corner = its family's corner set (a list: one copy of each {corner} evidence per corner)."""
        f = self.fam[name]
        var = {k: self.resolve(v) for k, v in m.items() if k != "evidence"}
        if "corners" in f:
            sets = self.p.get("corners") or {}
            if f["corners"] not in sets:
                raise PromiseError(f"family {name}: unknown corner set '{f['corners']}'")
            var["corner"] = list(sets[f["corners"]])
        return var

    def items(self):
        out = []
        for name, f in self.fam.items():
            for m in self.members(name):
                var = self.fields(name, m)
                ev = self.views(name) + list(f.get("evidence", [])) + list(m.get("evidence", []))
                iid, = fill(f["id"], {k: v for k, v in var.items() if not isinstance(v, list)})
                out.append({"id": iid, "check": fill(m.get("check", f.get("check", "")), var)[0],
                            "evidence": ev, "var": var})
        for it in self.p.get("items") or []:
            var = {k: self.resolve(v) for k, v in it.items() if k not in ("id", "check", "evidence")}
            out.append({"id": it["id"], "check": it.get("check", ""), "evidence": list(it["evidence"]), "var": var})
        return out

    def kit_corners(self, kit):
        """Spec corners of run characterise with the kit corner's process, temperature and VDDH."""
        m = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d+)v(\d+)", kit)
        if not m:
            raise PromiseError(f"kit corner '{kit}' is not <process>_<temp>C_<v>v<vv>")
        proc, temp, vddh = m.group(1), (-1 if m.group(2) else 1) * int(m.group(3)), int(m.group(4)) + int(m.group(5)) / 100
        run = self.spec["runs"]["characterise"]
        return [c["name"] for c in self.spec["corners"] if (run == "all" or c["name"] in run)
                and c["process"] == proc and float(c["temp"]) == temp and abs(float(c["vddh"]) - vddh) < 1e-9]


class Judge:
    """Evidence against the files and the results of this run."""

    def __init__(self, results, stages):
        self.results = results
        self.stages = stages
        self.cache = {}

    def text(self, path):
        if path not in self.cache:
            self.cache[path] = open(path, errors="replace").read() if os.path.isfile(path) else None
        return self.cache[path]

    def verilog(self, path):
        """The models as Icarus reads them, without and with USE_POWER_PINS (both must declare a module)."""
        key = ("v", path)
        if key not in self.cache:
            outs = []
            for pg in ([], ["-DUSE_POWER_PINS"]):
                p = subprocess.run(["iverilog", "-E", "-o", "/dev/stdout", *pg, path], capture_output=True, text=True)
                outs.append(p.stdout if p.returncode == 0 else "")
            self.cache[key] = outs
        return self.cache[key]

    def holds(self, pattern, name):
        for path in sorted(glob.glob(os.path.join(ROOT, pattern))):
            suffix = os.path.splitext(path)[1]
            if suffix not in DECLARES:
                raise PromiseError(f"holds: no declaration known for {suffix} files ({pattern})")
            rx = re.compile(DECLARES[suffix].format(re.escape(name)), re.M)
            texts = self.verilog(path) if suffix == ".v" else [self.text(path) or ""]
            if all(rx.search(t) for t in texts):
                return True
        return False

    def one(self, e):
        """(text, ok) of one filled evidence."""
        if "file" in e:
            ok = any(os.path.getsize(p) > 0 for p in glob.glob(os.path.join(ROOT, e["file"])) if os.path.isfile(p))
            return f"file {e['file']}", ok
        if "holds" in e:
            path, name = e["holds"]
            return f"{name} in {path}", self.holds(path, name)
        if "pass" in e:
            res = os.path.join(self.results, e["pass"])
            ok = os.path.exists(res + ".pass") and not os.path.exists(res + ".fail")
            if ok and "says" in e:
                ok = any(e["says"] in ln for ln in (self.text(res + ".log") or "").splitlines())
                return f"{e['pass']}.pass saying '{e['says']}'", ok
            return f"{e['pass']}.pass", ok
        if "stage" in e:
            s = e["stage"]
            if s not in self.stages:
                return f"stage {s} in make's STAGES", False
            return f"stage {s} ok", os.path.exists(os.path.join(self.results, "stages", s + ".ok"))
        raise PromiseError(f"unknown evidence {e}")

    def item(self, pr, it):
        """[(text, ok)] of every evidence of an item (kit_corner fills {corner}, corner_of expands)."""
        var, out = dict(it["var"]), []
        for t in it["evidence"]:
            if "kit_corner" in t:
                kit, = fill(t["kit_corner"], var)
                var["corner"] = pr.kit_corners(kit)
                out.append((f"a spec corner of kit corner {kit} in run characterise", bool(var["corner"])))
            elif "corner_of" in t:
                for f in t["corner_of"]:
                    for m in pr.members(f):
                        v = dict(pr.fields(f, m), corner=var.get("corner", []))
                        for e in pr.views(f):
                            if "{corner}" in str(e):
                                out += [self.one(x) for x in fill(e, v)]
            else:
                out += [self.one(e) for e in fill(t, var)]
        seen = set()
        return [x for x in out if not (x[0] in seen or seen.add(x[0]))]


def judge(spec_path, unmet_path, results, stages, out=print):
    """(verdicts {id: built}, failures [(kind, id, text)])."""
    pr = Promises(spec_path)
    j = Judge(results, stages)
    rows = spec.unmet(unmet_path, "unbuilt")
    rel = os.path.relpath(os.path.abspath(unmet_path), ROOT)
    listed = {}
    fails = []
    for r in rows:
        iid = r.get("item")
        if iid in listed:
            fails.append(("twice", iid, f"row {iid} twice on {rel}"))
        listed[iid] = r
        lacks = [k for k in ROW_FIELDS if not r.get(k)]
        if lacks:
            fails.append(("row", iid, f"row {iid} on {rel} lacks {', '.join(lacks)}"))
    verdicts = {}
    for it in pr.items():
        iid = it["id"]
        if iid in verdicts:
            fails.append(("twice", iid, f"{iid} promised twice"))
        ev = j.item(pr, it)
        missing = [t for t, ok in ev if not ok]
        verdicts[iid] = not missing
        if not missing:
            out(f"PROMISE {iid} built-and-checked ({len(ev)} evidence)")
            if iid in listed:
                fails.append(("stale", iid, f"{iid} is built and checked, yet its row stands on {rel} (stale: remove it)"))
        else:
            on = f"on {rel}" if iid in listed else f"NOT on {rel}"
            out(f"PROMISE {iid} not-built ({on}; {len(missing)} of {len(ev)} evidence missing): {'; '.join(missing)}")
            if iid not in listed:
                fails.append(("unlisted", iid, f"{iid} is not built and checked and has no row on {rel} "
                                               f"(check: {it['check']})"))
    for iid in listed:
        if iid not in verdicts:
            fails.append(("unknown", iid, f"row {iid} on {rel}: the spec promises no such item"))
    return verdicts, fails


def default_stages(results):
    """The stages scripts/run_tests.sh recorded a verdict for (make's STAGES as it ran them)."""
    return {os.path.splitext(f)[0] for f in os.listdir(os.path.join(results, "stages"))} \
        if os.path.isdir(os.path.join(results, "stages")) else set()


def damage(kind, outdir, results, stages):
    import yaml
    s = spec.load(spec.PATH)
    with open(spec.UNMET) as fh:
        u = yaml.safe_load(fh)
    u.setdefault("unbuilt", [])
    if kind == "extra_cell":
        fam = next(f for f in s["promises"]["families"].values() if "cell" in f.get("each", {}))
        fam["each"]["cell"] = list(fam["each"]["cell"]) + [f"{s['library']}__nosuch_1"]
    elif kind == "row_removed":
        if not u["unbuilt"]:
            sys.exit("promises damage: no unbuilt row to remove")
        u["unbuilt"] = u["unbuilt"][1:]
    elif kind == "stale_row":
        verdicts, _ = judge(spec.PATH, spec.UNMET, results, stages, out=lambda *a: None)
        built = [i for i, ok in verdicts.items() if ok]
        if not built:
            sys.exit("promises damage: no item is built and checked in this run")
        u["unbuilt"].append({"item": built[0], "what": "damaged copy: a row for a built item", "target": "built and checked",
                             "measured": "not built", "check": "scripts/checks/promises.py"})
    elif kind == "unknown_row":
        u["unbuilt"].append({"item": f"cell/{s['library']}__nosuch_1", "what": "damaged copy: an id never promised",
                             "target": "built and checked", "measured": "not built", "check": "scripts/checks/promises.py"})
    else:
        sys.exit(__doc__)
    os.makedirs(outdir, exist_ok=True)
    for name, data in (("sky130_ulvls.yaml", s), ("unmet.yaml", u)):
        with open(os.path.join(outdir, name), "w") as fh:
            yaml.safe_dump(data, fh, sort_keys=False, width=200)
    print(f"promises damage {kind}: {outdir}/sky130_ulvls.yaml, {outdir}/unmet.yaml")


def main(argv):
    ap = argparse.ArgumentParser(add_help=False)
    ap.add_argument("cmd", nargs="+")
    ap.add_argument("--spec", default=spec.PATH)
    ap.add_argument("--unmet", default=spec.UNMET)
    ap.add_argument("--results", default=os.path.join(ROOT, "build", "results"))
    ap.add_argument("--stages")
    ap.add_argument("--record", action="store_true")
    ap.add_argument("--clean", action="store_true")
    try:
        a = ap.parse_args(argv)
    except SystemExit:
        print(__doc__)
        return 2
    stages = set(a.stages.split()) if a.stages is not None else default_stages(a.results)
    try:
        if a.cmd[0] == "damage" and len(a.cmd) == 3:
            damage(a.cmd[1], a.cmd[2], a.results, stages)
            return 0
        if a.cmd != ["check"]:
            print(__doc__)
            return 2
        verdicts, fails = judge(a.spec, a.unmet, a.results, stages)
        counted = fails
        if a.clean:
            _, base = judge(spec.PATH, spec.UNMET, a.results, stages, out=lambda *x: None)
            # compared by kind and id: the texts name the list's path, which differs
            counted = [f for f in fails if f[:2] not in {b[:2] for b in base}]
            print(f"PROMISES --clean: {len(fails) - len(counted)} failure(s) the real spec and list have too, not counted")
    except PromiseError as e:
        print(f"PROMISES ERROR {e}")
        return 2
    if a.record:
        for iid, ok in verdicts.items():
            spec.record(iid, "built and checked" if ok else "not built", "", "scripts/checks/promises.py")
    for _, _, text in counted:
        print(f"PROMISES FAIL {text}")
    n = sum(verdicts.values())
    print(f"PROMISES {len(verdicts)} items: {n} built and checked, {len(verdicts) - n} not built; "
          f"{len(counted)} failure(s)")
    return 1 if counted else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
