# sky130_ulvls__bank8 / __bank8_iso / __bank32 — shifter banks (issue 6)

Sources: `cells/sky130_ulvls__bank8/sky130_ulvls__bank8.tcl` (tile; parameter
`ULVLS_BANK_SHIFTER=rwcm|iso`), `cells/sky130_ulvls__bank32/sky130_ulvls__bank32.tcl`
(4 tiles), schematics `*.sch` (+ `.sym`) built from the leaf symbols, rules in
`mk/20_bank.mk` (stage `bank`, `make test-bank`; products `make banks`).

## Floorplan
One column of double-height rows, all R0 (rows share their VGND rail):

    row i (y = 5.44 i):   | lsbuf_rwcm_1 (6.44) | tap_1 (0.46) |      -> 6.90 x 5.44
                          A[i] met3 pin at x=0         X[i] met3 pin at x=W

* The tap sits right of the shifter: it joins the shifter's VDDH nwell, which
  ends at the cell's right edge; every diffusion is < 7 um from a tap (LU rules).
* A: via1 on the leaf's met1 A pad, met2 to x = 0.32, via2, met3 pin
  0.00..0.80 x (1.535..1.865 + 5.44 i). X: met1 patch + via1 on the leaf's X
  strip, met2 over the tap, via2, met3 pin (W-0.80)..W on the same track.
* Power: met4 stripes over the full height, 1.2 um wide: VGND x 0.6..1.8, VPWR
  2.4..3.6, VDDL 4.2..5.4 (SLEEP, iso only: 6.6..7.2). Via stacks per row:
  via1+via2+via3 on every VGND rail (y = 5.44 k) and VPWR rail (2.72 + 5.44 k),
  via2+via3 on every VDDL met2 strap (3.57 + 5.44 k). At the tile's top and
  bottom rail the via2/via3 move 0.25 um inside and the met3 pad reaches the rail
  centre, so abutted tiles merge.
* bank8_iso (7.82 x 43.52): SLEEP of every row up to the met4 SLEEP stripe (pin):
  via1 + via2 + via3 stacked on the upper part of the leaf's SLEEP met1 pin
  (6.815..7.115 x 3.45..4.30), centre at y >= 4.02 so the met2 pad keeps 0.14
  from the leaf's VDDL met2 strap (3.40..3.74).
* Leaf pin positions (A pad, X strip, SLEEP pin) are read by the tile script
  from the met1 PIN rects of `lef/sky130_ulvls.lef` (regenerated from the leaf
  layouts, `make lef-update`; the tile rules depend on it), not hard-coded: a
  leaf pin move moves the tile's vias, and a pin with no via1 landing is an error.
* bank32 = bank8 placed at y = 0, 43.52, 87.04, 130.56 (bit 8 t + i = row i of tile t);
  its pins are painted and labelled again in bank32 over the tiles' own shapes.

| macro | size (um) | area (um^2) | per bit |
|---|---|---|---|
| bank8 | 6.90 x 43.52 | 300.3 | 37.5 |
| bank8_iso | 7.82 x 43.52 | 340.3 | 42.5 |
| bank32 | 6.90 x 174.08 | 1201.2 | 37.5 |
| 32 x kit lpflow_lsbuf_lh_isowell_4 (7.36 x 5.44) | | 1281.3 | 40.0 |

bank32 is 0.94 x the area of 32 kit isowell_4 cells, taps and pin/power
routing included (the kit cell still needs its own taps and routing).

## Pins (router and PDN)
* A[31:0] left edge, X[31:0] right edge, met3 (horizontal layer of sky130hd),
  0.80 x 0.33 um, centres on the sky130hd met3 tracks (`make_tracks met3
  -y_offset 0.34 -y_pitch 0.68`): y = 1.70 + 5.44 n = 0.34 + 0.68 (2 + 8 n). Pins
  line up with the routing grid when the macro origin is on a multiple of 0.68 um
  in y (e.g. placed at an even row boundary: 5.44 = 8 x 0.68). No met3
  obstruction lies between a pin and its edge (`scripts/checks/pin_grid.py` checks it).
* VDDL, VPWR, VGND: full-height met4 stripes (1.2 um); nothing on met5, so a PDN
  can strap them with met5 + via4. Wells are tied inside (taps): no VPB/VNB pins.
* LEF: `lef write -hide` from the drawing session (CLASS BLOCK), committed as
  `lef/sky130_ulvls__bank8.lef`, `lef/sky130_ulvls__bank32.lef`; update with
  `make bank-lef-update`. GDS: `build/sky130_ulvls__bank32/sky130_ulvls__bank32.gds`.
  LVS reference: `build/sky130_ulvls__bank32/xschem/sky130_ulvls__bank32.spice`.
  Verilog (power pins): `verilog/sky130_ulvls_bank.v`.

## How the layout is built and checked
* The leaves are read **read-only from their GDS**: their `.mag` files come out of
  `writeall` with empty `MASKHINTS_NSDM/PSDM` properties (Magic: "Skipping bad
  property line"), so a GDS written from the `.mag` loses the implant extensions.
* Extraction (LVS and R+C) reads the tile **GDS** back and flattens it, so what
  is checked is what is taped out.
* Via sizes: Magic contact areas include the border of the GDS cut (sky130A.tech
  `squares-grid`): via1 0.26 -> one 0.15 cut, via2 0.28, via3 0.32. A via painted at
  cut size writes **no** cut to the GDS (the leaves had this on their VDDL strap via
  until commit 984be56; the tile's extraction from GDS would show it as a failed LVS).
* DRC: Magic drc(full) on the flattened tile drawn from the leaf `.mag` files
  (latch-up/tap rules included) and the kit KLayout deck (feol, beol, offgrid)
  on the tile GDS. Pass = 0 and 0.
* LVS: netgen with the kit setup (`scripts/checks/lvs.sh`), flat extracted
  layout vs the xschem netlist (leaf subcircuits flattened by netgen).

## Measured (this session)
* LVS: bank8 match (104 devices), bank8_iso match (144), bank32 match (416).
* LEF: regenerated equals committed; every pin rect on a labelled shape
  (19 / 67 pin shapes); pin grid check ok (16 / 64 signal pins on met3 tracks).
* OpenROAD (`scripts/checks/route_check.sh`): bank32 placed FIRM at (36.8, 12.24) in an 80 x 200 um
  die, its 64 A/X pins wired to ports on the die edges (`place_pins`, met2/met3),
  global + detailed routing on met1..met4 with the sky130hd tracks: 64 nets
  routed, 0 violations, 2697 um of wire, ~3 s.
* ngspice, R+C extracted bank8, tt 25 C, VDDH 1.8 V, VDDL 0.3 V, 1 us input
  slew, 4 x inv_1 per X, four 12 us phases with a different code per bit: every
  X within 1 % of its rail in every phase (read 1.8000 / 0.0000 V); tpLH
  1.25..1.29 us, tpHL 3.77..3.79 us (sim 48 us, ~35 s). Swapping the X[0]/X[1]
  wiring in the netlist makes it fail (6 bad readings).
* Liberty (`liberty/sky130_ulvls_bank__<corner>.lib`): until issue 26 the leaf
  lsbuf_rwcm_1's tables copied per bit by `scripts/char/bank_lib.py`; since then
  each macro characterised on its own R+C netlist (below, "The banks' Liberty").
* Stage `bank` (checks only, layouts cached): ~80 s wall at -j2; `make banks` from
  scratch (3 layouts, LEF, extraction, netlists) ~3 s + the bank8 R+C extraction.
* DRC: **not clean, from the leaves** — the tile's own shapes (met2..met4,
  via1..via3) add no Magic or KLayout error; every remaining error is inside the
  leaves or at tap|shifter abutments and changes as the leaves are fixed. At the
  leaf sources of commit 984be56: Magic drc(full) 384 (bank8), 536 (bank8_iso),
  1538 (bank32) = per shifter li.3, li.c2, poly.4, poly.1a, met1.4/1.5, nsd.5a/b,
  lvtn.3a/3b/9, diff/tap.3 (the errors of the lone leaf); KLayout 27 / 39 / 30
  items (m1.4, m1.5, li.3, poly.1a, poly.2, nsdm.1/2, psdm.1).

## Why the tile's X edges are not the leaf's (issue 26)
The independent bench (`scripts/bench/bank_bench.py`) found the extracted
bank8's X transitions 12-26 % faster than the leaf tables the bank Liberty then
copied; delays agreed within 1.3 %. Traced on bit 4 of the tile against the
leaf, both at tt, in the bench's own deck (ideal ramp on A, every X loaded,
other A at VGND), the leaf put in place of the tile:

| (slew, load) | leaf rise / fall transition | tile bit 4 |
|---|---|---|
| 0.1 us, 0.5 fF | 3.028 / 8.013 ns | 2.834 / 6.873 ns |
| 10 us, 6 fF | 5.743 / 8.609 ns | 5.245 / 7.483 ns |

Both benches hook up alike (ideal VPWR/VDDL sources, VGND/VNB at 0), so the
netlists were compared (bit 4's nodes in `build/sky130_ulvls__bank8/
sky130_ulvls__bank8_rc.spice` against `build/sky130_ulvls__lsbuf_rwcm_1/
sky130_ulvls__lsbuf_rwcm_1_rc.spice`):
* Devices: the same 13, the same w/l and ad/as/pd/ps. Parasitic R per net: the
  same (NA 1389 Ohm, ND 2033, X 605 in the leaf, 614 in the tile).
* Supply resistance to the output stage: VPWR 384 Ohm, VGND 270 Ohm in both.
  The well (body) resistance differs (the leaf's pwell is reached from its VNB
  label, up to 10.8 kOhm; in the tile the tap beside each bit ties it, 1.6
  kOhm), but the leaf with its well resistors at 1 Ohm gives 3.049 / 8.060 ns:
  not it. Its supply resistors at 1 Ohm: 2.955 / 8.164 ns: not it either.
* Extracting the leaf the tile's way (from its GDS, flattened) gives the same
  netlist: the extraction path is not it.
* Node capacitance (fF, total), leaf / tile: A 1.36 / 2.14, INB 1.06 / 1.07,
  NA 3.01 / 3.00, NB 2.64 / 2.74, NC 0.55 / 0.48, ND 1.65 / 1.56, NE1 0.62 /
  0.52, X 0.65 / 1.07. X has more in the tile (its met2/met3 route to the macro
  edge), which alone would slow its edges: the leaf with 0.42 fF more on X to
  ground gives 3.057 / 8.084 ns.
* The coupling X-NA: 0.048 fF in the leaf, 0.060 fF in the tile (the X route
  passes over node A). In this shifter X follows NA through two inverters, so
  the coupling is a capacitive positive feedback, and it sets the output edge.
  The leaf with only that coupling changed, fall transition at (0.1 us, 0.5 fF):
  0 fF: 21.9 ns; 0.048 fF (as extracted): 8.01 ns; 0.060 fF (the tile's): 6.82 ns;
  0.096 fF: 4.63 ns.
* The leaf with the tile's X-NA and X-ND couplings and X's extra 0.38 fF gives
  2.842 / 6.901 ns (tile 2.834 / 6.873) and 5.238 / 7.521 ns (tile 5.245 / 7.483):
  the difference is explained.

**Cause:** the route of X over node A in the tile, through a coupling that is
positive feedback in this output path. Neither extraction is wrong: the leaf's
is the leaf alone, the tile's the tile. It follows that the leaf's own X edge
in a block depends on what the router runs over it, which NLDM tables cannot
express; the output stage that makes node A snap (issue 29) removes that
dependence. The leaf Liberty is unchanged.

## The banks' Liberty (issue 26)
`scripts/char/bank_char.py` characterises bank8, bank8_iso and bank32 on their
own R+C netlists at every corner of the spec's run bank_liberty, with the
leaf's grid (5 slews x 5 loads; SLEEP slews on bank8_iso), one ngspice process
per part (leak; a0..a4 the A -> X arcs per slew; s0..s4 the SLEEP -> X arcs),
the five loads one after another in it (`alter`: the models load once), KLU
as the matrix solver. The bits driven are the spec's `char_bits` (cells:): the
two ends of the column, 0 and 7 (bank8, bank8_iso), 0 and 31 (bank32). Every
bit sees the same extracted resistance to its supply pins (384 Ohm VPWR,
269 Ohm VGND at each of bank32's 32 output stages) and has its A/X pins on its
own row, so bits differ only by their neighbours; the end bits are the
extremes. Both are driven by the same ramp (170 um apart on bank32: no coupling
between them), each one's delay and transition measured on its own X, the
supply energy shared equally. The macros' R+C netlists are put in a
canonical form first (`scripts/magic/canon_spice.py --macro`): Magic extracts a
flattened macro in an order that follows memory addresses, so from one run,
folder or environment to the next its devices come in another order, the
sub-nodes of a net get other numbers and a few capacitances move in their last
digit; ngspice then moved the macros' figures by up to 0.08 %, and a clean
clone's bank Liberty differed from the committed one in the 4th digit. The
canonical form names every sub-node from what it connects to (colour
refinement on the netlist graph), sorts devices, resistors and capacitors, and
gives R and C values 4 significant digits; three extractions of bank32 made in
different folders and environments give the same file, byte for byte.
`scripts/char/bank_lib.py` gives the bus one
table, the mean of the two bits, where they agree within bench_bank_arc (5 %);
else each X[i] the table of the nearest characterised bit. Leakage: the mean of
every A at 0 and every A at 1 (and both with SLEEP = 1).


Centre of the table (10 us slew, 6 fF), the bank Liberty against its leaf's
(lsbuf_rwcm_1, iso: lsbuf_rwcm_iso_1):

| corner | macro | cell_rise | cell_fall | rise / fall transition | rise / fall energy | A cap (rise/fall) | leakage |
|---|---|---|---|---|---|---|---|
| tt | bank8 | 6.488 us (-0.1 %) | 7.372 us (0.0 %) | 5.236 / 7.469 ns (-8.6 / -13.2 %) | 757.8 / 1158 fJ (-0.3 / -4.5 %) | 4.01 / 3.78 fF (leaf 3.25 / 3.03) | 4.077 nW |
| tt | bank32 | 6.488 us | 7.372 us | 5.234 / 7.471 ns | (as bank8) | 4.01 / 3.78 fF | 16.31 nW |
| tt | bank8_iso | 6.781 us (-0.1 %) | 7.911 us (0.0 %) | 5.625 / 8.869 ns (-7.3 / -11.8 %) | 699.1 / 1337 fJ | 4.28 / 4.09 fF | 2.075 nW (SLEEP states included) |
| ss | bank8 | 16.83 us (+0.4 %) | 38.73 us (-0.3 %) | 28.64 / 56.49 ns (-5.4 / -13.3 %) | 192.9 / 590.2 fJ (-1.3 / -3.8 %) | 3.72 / 3.64 fF | 0.1895 nW |
| ss | bank32 | 16.83 us | 38.73 us | 28.66 / 56.49 ns | (as bank8) | 3.72 / 3.64 fF | 0.7578 nW |
| ss | bank8_iso | 18.61 us (+0.2 %) | 46.02 us (-0.3 %) | 33.46 / 67.45 ns (-4.4 / -12.0 %) | 209.3 / 696.1 fJ | 4.02 / 3.96 fF | 0.1017 nW |

The characterised bits agree within 0.8 % on every delay and transition entry
of every macro and corner, so each macro has one bus table. A[i] carries
0.75 fF more than the leaf's A: its via stack and met2/met3 route to the pin.
The independent bench (bits 0 and 4 of bank8 and bank8_iso, 16 and 20 of
bank32, three points each, the SLEEP arc too) agrees within 0.45 % on every
entry at both corners (it was 12-26 % with the leaf's tables).
