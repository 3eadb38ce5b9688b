#!/usr/bin/env python3
"""Liberty mutant: a copy of a built library with every cell_rise value of one
cell halved; scripts/checks/lib_arc.py (arc re-simulated within the spec tolerance liberty_resim) must
reject it on the cell_rise line. The clean library's verdict is read from the
lib stage's arc results (build/results/lib/arc/<cell>.log), not re-simulated.

usage (standalone): libmut.py <liberty> <cell> <out.lib>
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
import libfmt  # noqa: E402  (brace_span)

SHIFT = ["sky130_ulvls__lsbuf_wcm_1", "sky130_ulvls__lsbuf_rwcm_1", "sky130_ulvls__lsbuf_rwcm_iso_1"]


def group_end(text, i):
    """Index just past the {...} group opening at or after i."""
    return libfmt.brace_span(text, i)[1] + 1


def halve(lib, cell, out):
    text = open(lib).read()
    m = re.search(r'cell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text)
    if not m:
        raise ValueError(f"libmut: no cell {cell} in {lib}")
    a, b = m.end(), group_end(text, m.end())
    body = text[a:b]
    n = [0]

    def values(vm):
        def num(x):
            n[0] += 1
            return f"{float(x.group(0)) / 2:.6g}"
        return vm.group(1) + re.sub(r"[0-9.]+(?:[eE][+-]?\d+)?", num, vm.group(2)) + vm.group(3)

    parts, pos = [], 0
    for tm in re.finditer(r"\bcell_rise\s*\(", body):
        e = group_end(body, tm.end())
        g = re.sub(r"(values\s*\()(.*?)(\))", values, body[tm.start():e], flags=re.S)
        parts += [body[pos:tm.start()], g]
        pos = e
    parts.append(body[pos:])
    if n[0] == 0:
        raise ValueError(f"libmut: no cell_rise values for {cell} in {lib}")
    open(out, "w").write(text[:a] + "".join(parts) + text[b:])
    return f"{n[0]} cell_rise values of {cell} halved in {os.path.basename(lib)}"


def rows(lib, build, out, jobs, sh):
    import concurrent.futures as cf
    corner = re.search(r"__(\w+)\.lib$", os.path.basename(lib)).group(1)
    d = os.path.join(out, "libhalf")
    os.makedirs(d, exist_ok=True)

    def one(cell):
        mlib = os.path.join(d, f"{cell}__{os.path.basename(lib)}")
        try:
            what = halve(lib, cell, mlib)
        except ValueError as e:
            return [("libhalf", cell, "lib_arc.py fails (cell_rise beyond the spec tolerance liberty_resim)", False, str(e))]
        rc, txt = sh(["python3", "scripts/checks/lib_arc.py", mlib, cell,
                      f"{build}/{cell}/{cell}_rc.spice", os.path.join(d, cell)],
                     log=os.path.join(d, f"{cell}.log"))
        line = next((l for l in txt.splitlines() if re.match(rf"ARC {cell} \S+ cell_rise: .*FAIL", l)), None)
        caught = rc != 0 and line is not None
        ev = line or f"lib_arc exit {rc}: " + (txt.strip().splitlines() or ["no output"])[-1]
        out_rows = [("libhalf", cell, "lib_arc.py fails (cell_rise beyond the spec tolerance liberty_resim)", caught, f"{what}; {ev}")]
        # control: the clean library passed the same arc check in the lib stage
        clog = os.path.join(build, "results", "lib", "arc", f"{cell}.log")
        ctxt = open(clog).read() if os.path.exists(clog) else ""
        cl = re.search(rf"^ARC {cell} {corner} cell_rise: .*$", ctxt, re.M)
        out_rows.append(("control", cell, f"lib_arc.py clean {corner} cell_rise ok (lib stage)",
                         cl is not None and cl.group(0).endswith(" ok"),
                         cl.group(0) if cl else f"no result in {clog}"))
        return out_rows

    with cf.ThreadPoolExecutor(jobs) as ex:
        return [r for rs in ex.map(one, SHIFT) for r in rs]


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    print(halve(*sys.argv[1:]))
