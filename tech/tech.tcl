# sky130_ulvls tech numbers: the one place for rails, site, strap and rule values.
# Sourced by Magic Tcl (layout, checks). Corners, limits and constraints are
# in spec/sky130_ulvls.yaml.
# All lengths in um.

set LIB        sky130_ulvls
set SITE       sky130_ulvls_dbl     ;# own double-height site (declared in lef/)
set SITE_W     0.46
set ROW_H      2.72
set CELL_H     5.44                 ;# two rows: VGND | VPWR | VGND

# Rails (met1 + li1), full width, centred on the row boundaries as in sky130_fd_sc_hd.
set RAIL_HW    0.24                 ;# met1 rail half-width (0.48 wide)
set LIRAIL_HW  0.085                ;# li1 rail half-width (0.17 wide)

# VDDH nwell band around the middle rail (hd cells: 1.305 .. 2.91 per row, mirrored).
set NW_Y0      1.305
set NW_Y1      4.135
set NW_EXT     0.19                 ;# nwell overhang past the cell edge, as hd cells

# VDDL strap: own met2 track, full width, never on a row rail.
set VDDL_Y0    3.40
set VDDL_Y1    3.74

# Placement rule: the shifters' VDDH nwell cannot reach their left edge (the
# VDDL island keeps nwell.2a 1.27 from it), so it is biased only through the
# tap_1 that must abut each shifter's right edge (as in the bank tiles and the
# block). The DRC abutment array follows the rule.
set NEEDS_TAP_RIGHT {sky130_ulvls__lsbuf_wcm_1 sky130_ulvls__lsbuf_rwcm_1 sky130_ulvls__lsbuf_rwcm_iso_1}

# Kit cells (sky130_fd_sc_hd__*) the DRC arrangements put beside every leaf
# cell (scripts/checks/drc_arrangements.py): a filler, a logic cell, a decap,
# and the tap cells a placer inserts (ORFS sky130hd taps with tapvpwrvgnd_1).
# Not tapvgnd_1 / tapvgnd2_1: their lone met1 pad (0.067 um2) fails met1.6
# (min area 0.083) by itself, in any neighbourhood; their implants, wells and
# rails are tap_1's, which stands for them.
set DRC_KIT_NEIGHBOURS {fill_1 inv_1 decap_3 tapvpwrvgnd_1 tap_1 tap_2}

# Implant hints so our implants reach the cell edge like the kit's (the kit's hd
# cells run NSDM/PSDM to the cell edge; Magic alone leaves slivers at a kit
# neighbour that only the KLayout deck flags). The band edges are the kit's
# own (inv_1, fill_1: nsdm to 1.015, psdm from 1.355, mirrored in the top row):
# the kit's tap cells start their ntap nsdm at 1.395 and end their ptap psdm
# at 0.975, exactly nsdm.1 / psdm.1 (0.38) from those edges.
set NSDM_BOT   {-0.19 1.015}        ;# nsdm y-range in the bottom row
set PSDM_MID   {1.355 4.085}        ;# psdm y-range around the middle rail
set NSDM_TOP   {4.425 5.63}         ;# nsdm y-range in the top row

# LVTN: the kit's Magic tech grows it 0.18 around an lvt gate (its enclosure
# rule), and lvtn.2 keeps two LVTN shapes 0.38 apart. No kit hd cell has LVTN,
# so a leaf keeps its LVTN 0.19 (half the spacing) from its top and bottom
# edges, and any two of our cells abutted or mirrored stay 0.38 apart: the
# bottom of an lvt diffusion is at least LVTN_ENC + LVTN_SPACE / 2 from an edge.
set LVTN_ENC   0.18
set LVTN_SPACE 0.38

# Rule values used by the generators (sky130 periphery rules).
set NWELL_SPACE 1.27                ;# nwell.2a: nwell to nwell (different potential)
set LICON       0.17
set MCON        0.17
set VIA1        0.15                ;# via.1a
set POLY_EDGE   0.105               ;# keep poly this far from top/bottom edge (poly.2 across rows)
# ... and by the damaged copies of scripts/mutate/gen.py (one grid step past / at each)
set POLY_SPACE  0.21                ;# poly.2
set MET1_WIDTH  0.14                ;# met1.1
set MET1_SPACE  0.14                ;# met1.2
set MET1_ENC    0.03                ;# met1.4: met1 enclosure of mcon
set MET1_ENC2   0.06                ;# met1.5: met1 enclosure of mcon on two adjacent sides
set LI_SPACE    0.17                ;# li.3

# Routing grid of sky130hd (for pin access checks).
set M1_PITCH   0.34
set M1_OFFSET  0.17
set M2_PITCH   0.46
set M2_OFFSET  0.23
set LI_PITCH   0.46
set LI_OFFSET  0.23
