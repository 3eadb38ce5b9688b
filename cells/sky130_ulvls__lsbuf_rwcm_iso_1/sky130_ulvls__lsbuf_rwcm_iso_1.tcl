# sky130_ulvls__lsbuf_rwcm_iso_1: revised Wilson current-mirror up-shifter (paper Fig. 8)
# with an isolation enable SLEEP (VDDH domain, active high): MS1 clamps NA to VGND
# (-> X = 0); SLEEPB = NOT SLEEP (MSI_P/MSI_N) opens NB's pull-downs: MS2 between
# M1's source (NC) and M7 (NC2), MS3 inside the diode chain (NE1 - NE2).
# Adapted from sky130_ulvls__lsbuf_rwcm_1.tcl: the left part and the output
# stage are unchanged.
# Nodes A, B, C, D of the paper are nets NA, NB, NC, ND (pin A is the input).
# Device sizes follow the schematic (sky130_ulvls__lsbuf_rwcm_iso_1.sch); LVS checks them.
#
# Floorplan (double height, 16 sites):
#   left  (x < 3.87): no VDDH nwell. Bottom: tall lvt nfets M2, M1 and M7.
#         Top: the VDDL nwell island with MIN_P and its ntap; band D: MIN_N.
#         One poly column carries A from M1 up through MIN_P to MIN_N, and a
#         poly bridge above band D takes it on to M8.
#   right (x >= 3.87, VDDH nwell): bottom row = output inverters MO1, MO2
#         (pfets over nfets on shared gate columns); top row = M4 | M3 (gates NB)
#         and, just above the nwell, the strip M8 | MS3 | M9 with M9's gate on
#         M3's column (MS3's SLEEPB gate reaches down and left to a contact on
#         MS2's SLEEPB li column).
#   band A: MS2 joins M7's strip (NC | SLEEPB | NC2 | ND | VGND); its SLEEPB
#         gate column rises to a poly contact, li under the VPWR rail, met1 on.
#   far right: SLEEP inverter MSI_P (top row) over MSI_N | MS1 (band D) on
#         SLEEP gate columns; SLEEPB on met1 from MSI's drain column to MS3 and
#         MS2; NA on met1 from M4's drain over to MS1; SLEEP pin on met1.
# li1 rails are left out so li can cross under the VPWR met1 rail (INB, NB, NA).
# usage: ULVLS_OUT=<outdir> magic -dnull -noconsole -rcfile $RC <this file>
source [file join [file dirname [info script]] .. .. scripts magic ulvls.tcl]
namespace import ulvls::rect ulvls::cut ulvls::fet ulvls::polycon ulvls::via_m1_m2 ulvls::to_rail ulvls::col ulvls::gate ulvls::gx
set cell sky130_ulvls__lsbuf_rwcm_iso_1
set W 7.36
set ISL {1.46 2.60}                                 ;# VDDL island x span
set NWX [expr {[lindex $ISL 1] + $NWELL_SPACE}]     ;# VDDH nwell starts here (3.87)
ulvls::begin $cell $W -nwell [list [list $NWX [expr {$W + $NW_EXT}]]] -lirails vgnd
set H $CELL_H
set R $ROW_H
# No pwell under the left neighbour's nwell overhang (x < NW_EXT in the VDDH band):
# a tap or kit cell to the left runs its nwell 0.19 into this cell, and a pwell here
# would cut it when the row is flattened (diff/tap.10, nwell.1 at the tap's ntap).
box 0um ${NW_Y0}um ${NW_EXT}um ${NW_Y1}um
erase pwell
set yb 0.30                                  ;# bottom of band-A diffusions
set yd 4.55                                  ;# bottom of band-D diffusions
set yp 1.485                                 ;# bottom of lower pfets
set yu 3.11                                  ;# bottom of upper pfets

# ---- left, bottom: M2 | M1 | M7 (tall, lvt where the schematic says) --------
# M2, M1 (lvt) start higher than band A: their LVTN (0.18 round the gate)
# keeps 0.19 from the bottom edge, so a mirrored neighbour's is 0.38 away (lvtn.2)
set yl [expr {$LVTN_ENC + $LVTN_SPACE / 2.0}]
set m2 [fet nfetlvt 0.65 $yl 1.26 0.15 1]    ;# VGND | INB | NA
set m1 [fet nfetlvt 1.64 $yl 1.00 0.15 1]
# NB leaves M1's drain (column 0) in li over its source column (NC): NC keeps
# two of its three contacts so that its li ends li.3 below NB's
ulvls::drop_top_contact $m1 1 $yl 1.00 ndiff    ;# NB   | A   | NC
set m7 [fet nfet    2.63 $yb 0.42 0.15 2 {1 0 1}]  ;# NC | SLEEPB (MS2) | NC2 | ND (M7) | VGND
to_rail [col $m2 0] 0.5 0
to_rail [col $m7 2] 0.5 0
# NC: M1 drain side to M7
rect li1 [expr {[col $m1 1] - 0.085}] [expr {$yb + 0.075}] [expr {[col $m7 0] + 0.085}] [expr {$yb + 0.245}]

# ---- left, top: VDDL island with MIN_P, band D: MIN_N ------------------------
# The island reaches down under the VPWR rail for its ntap (0.34 above M2's diff).
rect nwell [lindex $ISL 0] 2.27 [lindex $ISL 1] 4.21
set minp [fet pfet 1.64 3.20 0.42 0.15 1]    ;# INB | A | VDDL
set minn [fet nfetlvt 1.64 $yd 0.42 0.15 1]  ;# INB | A | VGND
# ntap of the island, below MIN_P's VDDL side under the VPWR rail (not butted: an
# ntap must keep 0.27 from the pfet gate, diff/tap.3; 0.075 from the A poly column)
set tx 2.285
rect nsubdiff 2.15 2.45 2.42 2.93
cut nsc $tx 2.69
rect li1 [expr {$tx - 0.085}] 2.49 [expr {$tx + 0.085}] 3.40
rect li1 [expr {[col $minp 1] - 0.085}] 3.245 [expr {[col $minp 1] + 0.085}] 3.99
# VDDL contact, A column, INB to M2, A pad (shared by all shifters)
lassign [ulvls::input_stage $m1 $m2 $minp $minn $yl $yd] ga xi xa

# ---- right, bottom row: MO1 (NA -> ND) and MO2 (ND -> X) ---------------------
set mo1p [fet pfethvt 4.05 $yp 0.42 1.00 1]                       ;# ND | NA | VPWR
# MO2_P's diff starts 0.075 past MO1_P's gate (poly.4 to the gate's end cap) and
# shares MO1_P's VPWR contact column (its own source column left uncontacted)
set mo2p [fet pfethvt [expr {[lindex [gate $mo1p 0] 1] + 0.075}] $yp 0.84 0.15 1 {0 1}]  ;# VPWR | ND | X
set xn [expr {[lindex [gate $mo2p 0] 0] - 0.715}]
set mon  [fet nfet $xn $yb 0.42 0.15 2]                           ;# ND | NA | VGND | ND | X
to_rail [col $mo1p 1] 1.8 $R
to_rail [col $mon 1] 0.5 0
# MO1 gate: MO1_N's gate column up into MO1_P's long gate
set g [gate $mon 0]
rect poly [lindex $g 0] [expr {$yb + 0.42}] [lindex $g 1] [expr {$yp - 0.13}]   ;# meets the end cap, 0.13 below the diff (poly.4)
# a 0.15 block under the end cap's right end, so the cap + column keep poly.1a
set gl [lindex [gate $mo1p 0] 1]
rect poly [expr {$gl - 0.15}] [expr {$yp - 0.28}] $gl [expr {$yp - 0.13}]
# MO2 gate column joins band A to the lower pfet; ND poly contact between them
set g [gate $mon 1]
rect poly [lindex $g 0] [expr {$yb + 0.42}] [lindex $g 1] $yp
set xnd [gx $mon 1]
polycon $xnd 1.1 v
# ND li: MO2 gate contact, MO1_N drain, MO1_P drain, and on to M7's gate
set xm7 [expr {[gx $m7 1] + 0.03}]
polycon $xm7 1.1 h v   ;# poly pad narrow in x: 0.21 to MS2's gate column (poly.2)
rect poly [lindex [gate $m7 1] 0] [expr {$yb + 0.42}] [lindex [gate $m7 1] 1] 1.1
# SLEEPB (MS2's gate): column up to a poly contact, li up under the VPWR rail
set gms2 [gate $m7 0]
set xs2 [gx $m7 0]
set ys2 2.0
rect poly [lindex $gms2 0] [expr {$yb + 0.42}] [lindex $gms2 1] $ys2
polycon $xs2 $ys2 v
rect li1 [expr {$xs2 - 0.085}] [expr {$ys2 - 0.165}] [expr {$xs2 + 0.085}] 3.785
if {[ulvls::mutant] eq "fbcut"} {
    # damage: M7's gate cut from ND and tied to VGND (its own source column)
    rect li1 [expr {[col $m7 2] - 0.085}] 0.5 [expr {[col $m7 2] + 0.085}] 1.185
    rect li1 [expr {[col $m7 2] + 0.26}] 1.015 $xnd 1.185
} else {
    rect li1 [expr {$xm7 - 0.165}] 1.015 $xnd 1.185
}
rect li1 [expr {[col $mon 0] - 0.085}] [expr {$yb + 0.045}] [expr {[col $mon 0] + 0.085}] 1.185
rect li1 [expr {[col $mo1p 0] - 0.085}] 1.015 [expr {[col $mo1p 0] + 0.085}] 1.86
# X: both drains to a met1 pin
set xx [col $mon 2]
cut mcon $xx 0.51
cut mcon $xx 1.905
rect met1 [expr {$xx - 0.115}] 0.40 [expr {$xx + 0.115}] 2.24
# met1 0.06 past the mcons in x (met1.5), 0.03 below (the VGND rail is 0.155 away)
rect met1 [expr {$xx - 0.145}] 0.395 [expr {$xx + 0.145}] 0.625
rect met1 [expr {$xx - 0.145}] 1.79 [expr {$xx + 0.145}] 2.24

# ---- right, top row: M4 | M3 over VDDH, band D: M8 | M9 -----------------------
set m4 [fet pfethvt 4.05 $yu 0.84 0.15 1]                         ;# NA | NB | VPWR
# M3 shares M4's VPWR contact column; its gate 0.075 past M4's diff end (poly.4)
set m3 [fet pfethvt [expr {[col $m4 1] + 0.145 + 0.075 - 0.25}] $yu 0.42 0.15 1 {0 1}] ;# VPWR | NB | NB
to_rail [col $m4 1] 3.3 $R
set g3 [gate $m3 0]
# strip M8 | MS3 | M9 at yd2 (lowest band-D position over the VDDH nwell, so
# MS3's gate contact fits on top): VGND | A | NE2 | SLEEPB | NE1 | NB | NB.
# NE2, NE1 uncontacted; 0.45 between M8's lvt gate and MS3's gate.
set yd2 4.475
set m8  [fet nfetlvt 3.09 $yd2 0.42 0.15 1 {1 0}]                  ;# VGND | A | NE2
set ms3 [fet nfet 3.725 $yd2 0.42 0.15 1 {0 0}]                    ;# NE2 | SLEEPB | NE1
set m9  [fet nfet [expr {[lindex $g3 0] - 0.25}] $yd2 0.42 0.15 1 {0 1}] ;# NE1 | NB | NB
rect ndiff [expr {[lindex [gate $ms3 0] 1] + 0.2}] $yd2 [expr {[lindex $g3 0] - 0.2}] [expr {$yd2 + 0.42}]
to_rail [col $m8 0] 4.7 $H
# NB poly: M9 gate column down to M3, bridge to M4's gate, contact to the NB column
rect poly [lindex $g3 0] [expr {$yu + 0.42}] [lindex $g3 1] $yd2
set g4 [gate $m4 0]
rect poly [lindex $g4 0] 4.03 [lindex $g3 1] 4.20
rect poly [lindex $g4 0] [expr {$yu + 0.84}] [lindex $g4 1] 4.20
set xnb [col $m3 1]
polycon $xnb 4.2 h
rect poly [lindex $g3 0] 4.065 [expr {$xnb + 0.135}] 4.335
rect li1 [expr {$xnb - 0.085}] 3.155 [expr {$xnb + 0.085}] [expr {$yd2 + 0.375}]
# A: poly bridge over band D from MIN_N's gate to M8's gate
set g8 [gate $m8 0]
rect poly [lindex $ga 0] 5.10 [lindex $g8 1] 5.25
rect poly [lindex $g8 0] 4.9 [lindex $g8 1] 5.25
# NB li: from the top row across under the rail to M1's drain
set xv 3.45
rect li1 [expr {$xv - 0.085}] 4.165 $xnb 4.335
rect li1 [expr {$xv - 0.085}] 1.475 [expr {$xv + 0.085}] 4.335
rect li1 [expr {[col $m1 0] - 0.085}] 1.475 [expr {$xv + 0.085}] 1.645
rect li1 [expr {[col $m1 0] - 0.085}] 1.2 [expr {[col $m1 0] + 0.085}] 1.645

# NA: M4 drain down under the rail to MO1's gate contact, met1 across to M2's drain
set xna [col $m4 0]
polycon $xna 2.225 v
rect poly [expr {$xna - 0.135}] 2.035 [expr {[lindex [gate $mo1p 0] 0] + 0.3}] 2.36
rect li1 [expr {$xna - 0.085}] 2.06 [expr {$xna + 0.085}] 3.3
cut mcon $xna 2.225
cut mcon [col $m2 1] 1.0
rect met1 [expr {[col $m2 1] - 0.145}] 0.885 [expr {$xna + 0.115}] 1.115
rect met1 [expr {$xna - 0.115}] 0.885 [expr {$xna + 0.115}] 2.34
rect met1 [expr {$xna - 0.145}] 2.11 [expr {$xna + 0.145}] 2.34   ;# 0.06 past the mcon in x (met1.5)

# ---- far right: SLEEP inverter MSI_P (top row) over MSI_N | MS1 (band D) -----
set xs 5.555
set msip [fet pfethvt $xs $yu 0.42 0.15 1]                        ;# SLEEPB | SLEEP | VPWR
set msn  [fet nfet    $xs $yd 0.42 0.15 2]                        ;# SLEEPB | SLEEP | VGND | SLEEP | NA
to_rail [col $msip 1] 3.3 $R
to_rail [col $msn 1] 4.8 $H
# SLEEP: MSI's gate column through both rows, MS1's gate, stub to the contact and pin
set gs [gate $msip 0]
rect poly [lindex $gs 0] [expr {$yu + 0.42}] [lindex $gs 1] $yd
set gs1 [gate $msn 1]
rect poly [lindex $gs1 0] 4.25 [lindex $gs1 1] $yd
set xsl 6.90                 ;# npc 0.275 from the right edge (npc.2 to a kit neighbour's npc)
set ysl 4.25
rect poly [lindex $gs 0] [expr {$ysl - 0.135}] $xsl [expr {$ysl + 0.135}]
polycon $xsl $ysl v
# SLEEP pin below NA's met1 (0.14 from its horizontal run at 4.10; NA's column to
# MS1 ends at x 6.675): li down from the poly contact to an mcon at 3.70, moved
# 0.03 right so the pin can start 0.14 right of NA's column. The pin rises to 4.30
# so a via1 at y >= 4.04 keeps its met2 0.14 clear of the VDDL strap (3.40-3.74)
# (tile or router; the lower part overlaps the strap in y).
set slx0 6.815; set slx1 7.115; set sly0 3.45; set sly1 4.30
set xslm [expr {$slx0 + 0.03 + 0.085}]   ;# mcon: met1 0.03 past it in x (ct.4), 0.06+ in y
rect li1 [expr {$xsl - 0.085}] 3.615 [expr {$xsl + 0.085}] $ysl
rect li1 [expr {$xsl - 0.085}] 3.615 [expr {$xslm + 0.085}] 3.785
cut mcon $xslm 3.70
rect met1 $slx0 $sly0 $slx1 $sly1
# SLEEPB: MSI drains joined on li (column), met1 from it to MS3's gate contact
# (li up from there) and on to MS2's gate contact
set xsb [col $msip 0]
rect li1 [expr {$xsb - 0.085}] 3.3 [expr {$xsb + 0.085}] 5.185
set g3s [gate $ms3 0]
# MS3's gate contact: no room above the strip (the VGND li rail of the top edge
# keeps other li 0.17 below 5.355, licon.14 keeps the contact 0.19 above the
# diff), so the gate runs down below the strip, left under M8's gate end (0.21,
# poly.2) and clear of M4's pdiff (0.075, poly.4) to a poly contact on top of
# MS2's SLEEPB li column (x xs2), left of the VDDH nwell.
set yc3 4.06
polycon $xs2 $yc3 v
rect poly $xs2 [expr {$yc3 - 0.075}] [expr {[lindex $g3s 0] - 0.075 + 0.075}] [expr {$yc3 + 0.075}]
rect poly [expr {[lindex $g3s 0] - 0.15}] [expr {$yc3 - 0.035}] [lindex $g3s 1] [expr {$yd2 - 0.13}]
rect li1 [expr {$xs2 - 0.085}] 3.70 [expr {$xs2 + 0.085}] $yc3
cut mcon $xs2 3.70
rect met1 [expr {$xs2 - 0.115}] 3.555 [expr {$xs2 + 0.115}] 4.815
# MSI's drain column joins on met1 (no li run along the top edge: a cell stacked
# R0 above has its VGND li stub at x 5.435-5.605 down to 5.355 here); the column
# itself ends 0.17 below that stub
cut mcon $xsb 4.70
rect met1 [expr {$xs2 - 0.115}] 4.585 [expr {$xsb + 0.145}] 4.815
# NA: met1 from M4's drain up and across to MS1's drain
set xn1 [col $msn 2]
cut mcon $xna 3.53
cut mcon $xn1 [expr {$yd + 0.21}]
rect met1 [expr {$xna - 0.115}] 3.385 [expr {$xna + 0.115}] 4.33
rect met1 [expr {$xna - 0.115}] 4.10 [expr {$xn1 + 0.115}] 4.33
rect met1 [expr {$xn1 - 0.115}] 4.10 [expr {$xn1 + 0.115}] [expr {$yd + 0.355}]

ulvls::pin A met1 [expr {$xa - 0.145}] 1.62 [expr {$xa + 0.145}] 2.30 input signal
ulvls::pin SLEEP met1 $slx0 $sly0 $slx1 $sly1 input signal
ulvls::pin X met1 [expr {$xx - 0.115}] 0.40 [expr {$xx + 0.115}] 2.24 output signal
ulvls::frame_ports
# internal nodes, named as in the paper (A..D -> NA..ND); after the ports,
# since "port make" takes the labels inside its box
ulvls::netlabel NA li1 $xna 2.6
ulvls::netlabel NB li1 $xv 3.0
ulvls::netlabel SLEEPB li1 $xsb 3.9
ulvls::netlabel NC li1 [expr {[col $m1 1] + 0.2}] [expr {$yb + 0.16}]
ulvls::netlabel ND li1 [expr {[col $m7 2] + 0.4}] 1.1
ulvls::netlabel NC2 ndiff [expr {([lindex [gate $m7 0] 1] + [lindex [gate $m7 1] 0]) / 2.0}] [expr {$yb + 0.21}]
ulvls::netlabel INB li1 $xi 2.9
ulvls::netlabel NE1 ndiff [expr {[lindex $g3s 1] + 0.3}] [expr {$yd2 + 0.21}]
ulvls::netlabel NE2 ndiff [expr {[lindex $g3s 0] - 0.2}] [expr {$yd2 + 0.21}]
ulvls::finish $cell $env(ULVLS_OUT)
quit -noprompt
