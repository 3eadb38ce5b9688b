#!/usr/bin/env python3
"""Router access of a bank macro, from its LEF and the sky130hd track file:
every signal pin is a met3 rect touching the left (A) or right (X) edge with
its centre line on a met3 routing track (make_tracks.tcl y offset/pitch) and
at least the met3 width on the track; no obstruction on met3 lies between the
pin and the macro edge; VDDL, VPWR, VGND are met4 rects over the full height.

usage: pin_grid.py <macro.lef> <make_tracks.tcl>
"""
import re
import sys


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    lef, tracks = sys.argv[1:]
    t = re.search(r"make_tracks\s+met3\s+.*-y_offset\s+([\d.]+)\s+-y_pitch\s+([\d.]+)", open(tracks).read())
    if not t:
        sys.exit(f"PINS FAIL no met3 tracks in {tracks}")
    off, pitch = float(t[1]), float(t[2])
    text = open(lef).read()
    w, h = map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text).groups())
    pins = {}
    for m in re.finditer(r"PIN (\S+)(.*?)END \1", text, re.S):
        pins[m[1]] = re.findall(r"LAYER (\S+) ;\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", m[2])
    obs = text[text.index("OBS"):] if "OBS" in text else ""
    obs3 = []
    layer = None
    for ln in obs.splitlines():
        s = ln.split()
        if s[:1] == ["LAYER"]:
            layer = s[1]
        elif s[:1] == ["RECT"] and layer == "met3":
            obs3.append(tuple(map(float, s[1:5])))
    bad, nsig = [], 0
    for name, rects in pins.items():
        base = name.split("[")[0]
        if base in ("A", "X", "SLEEP") and name != "SLEEP":
            nsig += 1
            if len(rects) != 1 or rects[0][0] != "met3":
                bad.append(f"{name}: not one met3 rect"); continue
            x0, y0, x1, y1 = map(float, rects[0][1:])
            yc = (y0 + y1) / 2
            k = (yc - off) / pitch
            if abs(k - round(k)) > 1e-6:
                bad.append(f"{name}: centre y {yc:.3f} off the met3 tracks ({off} + k x {pitch})")
            if y1 - y0 < 0.30 - 1e-9:
                bad.append(f"{name}: narrower than met3 min width")
            edge_ok = (x0 == 0.0) if base == "A" else (abs(x1 - w) < 1e-6)
            if not edge_ok:
                bad.append(f"{name}: not at the {'left' if base == 'A' else 'right'} edge")
            for o in obs3:   # obstruction between the pin and its edge, on the pin's rows
                if o[1] < y1 and o[3] > y0 and ((base == "A" and o[0] < x0) or (base == "X" and o[2] > x1)):
                    bad.append(f"{name}: met3 obstruction {o} in front of the pin")
    for net in ("VDDL", "VPWR", "VGND"):
        r = pins.get(net, [])
        if not any(L == "met4" and float(a) <= 0 and float(d) >= h - 1e-6 for L, a, b, c, d in
                   [(x[0], x[2], x[1], x[3], x[4]) for x in r]):
            bad.append(f"{net}: no full-height met4 stripe")
    for b in bad:
        print("PINS FAIL", b)
    print(f"PINS {lef.split('/')[-1]} {'FAIL' if bad else 'ok'}: {nsig} signal pins on met3 tracks "
          f"(offset {off}, pitch {pitch}), macro {w} x {h}")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
