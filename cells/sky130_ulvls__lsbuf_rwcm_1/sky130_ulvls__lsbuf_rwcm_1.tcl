# sky130_ulvls__lsbuf_rwcm_1: revised Wilson current-mirror up-shifter (paper Fig. 8).
# Nodes A, B, C, D of the paper are nets NA, NB, NC, ND (pin A is the input).
# Device sizes follow the schematic (sky130_ulvls__lsbuf_rwcm_1.sch); LVS checks them.
#
# Floorplan (double height, 14 sites):
#   left  (x < 3.87): no VDDH nwell. Bottom: tall lvt nfets M2, M1 and M7.
#         Top: the VDDL nwell island with MIN_P and its ntap; band D: MIN_N.
#         One poly column carries A from M1 up through MIN_P to MIN_N, and a
#         poly bridge above band D takes it on to M8.
#   right (x >= 3.87, VDDH nwell): bottom row = output inverters MO1, MO2
#         (pfets over nfets on shared gate columns); top row = M4 | M3 (gates NB)
#         and, in band D, M8 | M9 with M9's gate on M3's column.
# li1 rails are left out so li can cross under the VPWR met1 rail (INB, NB, NA).
# usage: ULVLS_OUT=<outdir> magic -dnull -noconsole -rcfile $RC <this file>
source [file join [file dirname [info script]] .. .. scripts magic ulvls.tcl]
namespace import ulvls::rect ulvls::cut ulvls::fet ulvls::polycon ulvls::via_m1_m2 ulvls::to_rail ulvls::col ulvls::gate ulvls::gx
set cell sky130_ulvls__lsbuf_rwcm_1
set W 6.44
set ISL {1.46 2.60}                                 ;# VDDL island x span
set NWX [expr {[lindex $ISL 1] + $NWELL_SPACE}]     ;# VDDH nwell starts here (3.87)
ulvls::begin $cell $W -nwell [list [list $NWX [expr {$W + $NW_EXT}]]] -lirails vgnd
set H $CELL_H
# no pwell where the left neighbour's VDDH nwell reaches in (NW_EXT): the
# frame's full-width pwell would cut it in a flattened row (nwell.1, diff/tap.10)
box 0um ${NW_Y0}um ${NW_EXT}um ${NW_Y1}um
erase pwell
set R $ROW_H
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
set m7 [fet nfet    2.63 $yb 0.42 0.15 1]    ;# NC   | ND  | VGND
to_rail [col $m2 0] 0.5 0
to_rail [col $m7 1] 0.5 0
# NC: M1 drain side to M7
rect li1 [expr {[col $m1 1] - 0.085}] [expr {$yb + 0.075}] [expr {[col $m7 0] + 0.085}] [expr {$yb + 0.245}]

# ---- left, top: VDDL island with MIN_P, band D: MIN_N ------------------------
rect nwell [lindex $ISL 0] 2.20 [lindex $ISL 1] 4.21
set minp [fet pfet 1.64 3.20 0.42 0.15 1]    ;# INB | A | VDDL
set minn [fet nfetlvt 1.64 $yd 0.42 0.15 2]  ;# INB | A | VGND | A | NE1  (MIN_N, M8)
# ntap of the island, below MIN_P (a pFET must stay 0.27 from n-tap: not butted)
set tx [expr {[lindex $ISL 1] - 0.18 - 0.13}]
rect nsubdiff [expr {$tx - 0.13}] 2.40 [expr {$tx + 0.13}] 2.82
cut nsc $tx 2.61
rect li1 [expr {$tx - 0.085}] 2.445 [expr {$tx + 0.085}] 3.30
rect li1 [expr {[col $minp 1] - 0.085}] 3.13 [expr {$tx + 0.085}] 3.30
# VDDL contact, A column, INB to M2, A pad (shared by all shifters)
lassign [ulvls::input_stage $m1 $m2 $minp $minn $yl $yd] ga xi xa

# ---- right, bottom row: MO1 (NA -> ND) and MO2 (ND -> X) ---------------------
set mo1p [fet pfethvt 4.05 $yp 0.42 1.00 1]                       ;# ND | NA | VPWR
set mo2p [fet pfethvt [expr {[lindex [gate $mo1p 0] 1] + 0.075}] $yp 0.84 0.15 1]  ;# VPWR | ND | X
set xn [expr {[lindex [gate $mo2p 0] 0] - 0.715}]
set mon  [fet nfet $xn $yb 0.42 0.15 2]                           ;# ND | NA | VGND | ND | X
to_rail [col $mo1p 1] 1.6 $R
# shared VPWR column: the two devices' contacts overlap; keep MO2_P's only
proc onecol {x0 x1 y0 y1 keep} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    erase pdiffc
    paint pdiff
    paint li1
    foreach {x y} $keep { ulvls::cut pdiffc $x $y }
}
onecol [expr {[col $mo1p 1] - 0.085}] [expr {[col $mo2p 0] + 0.085}] 1.60 1.90 [list [col $mo2p 0] [expr {$yp + 0.25}]]
rect li1 [expr {[col $mo1p 1] - 0.085}] 1.53 [expr {[col $mo2p 0] + 0.085}] 2.24
to_rail [col $mon 1] 0.5 0
# MO1 gate: MO1_N's gate column up into MO1_P's long gate
# (jog left: the column itself would touch MO1_P's drain diffusion)
set g [gate $mon 0]
rect poly [lindex $g 0] [expr {$yb + 0.42}] [lindex $g 1] 1.30
rect poly [expr {[lindex [gate $mo1p 0] 1] - 0.35}] 1.15 [lindex $g 1] 1.30
rect poly [expr {[lindex [gate $mo1p 0] 1] - 0.35}] 1.15 [lindex [gate $mo1p 0] 1] $yp
# MO2 gate column joins band A to the lower pfet; ND poly contact between them
set g [gate $mon 1]
rect poly [lindex $g 0] [expr {$yb + 0.42}] [lindex $g 1] $yp
set xnd [gx $mon 1]
polycon $xnd 1.1 v
# ND li: MO2 gate contact, MO1_N drain, MO1_P drain, and on to M7's gate
set xm7 [gx $m7 0]
polycon $xm7 1.1 h
rect poly [lindex [gate $m7 0] 0] [expr {$yb + 0.42}] [lindex [gate $m7 0] 1] 1.1
if {[ulvls::mutant] eq "fbcut"} {
    # damage: M7's gate cut from ND and tied to VGND (its own source column)
    rect li1 [expr {[col $m7 1] - 0.085}] 0.5 [expr {[col $m7 1] + 0.085}] 1.185
    rect li1 [expr {$xm7 + 0.5}] 1.015 $xnd 1.185
} else {
    rect li1 [expr {$xm7 - 0.085}] 1.015 $xnd 1.185
}
rect li1 [expr {[col $mon 0] - 0.085}] [expr {$yb + 0.045}] [expr {[col $mon 0] + 0.085}] 1.185
rect li1 [expr {[col $mo1p 0] - 0.085}] 1.015 [expr {[col $mo1p 0] + 0.085}] 1.86
# X: both drains to a met1 pin
set xx [col $mon 2]
cut mcon $xx 0.545
cut mcon $xx 1.905
rect met1 [expr {$xx - 0.115}] 0.40 [expr {$xx + 0.115}] 2.24

# ---- right, top row: M4 | M3 over VDDH, band D: M8 | M9 -----------------------
set m4 [fet pfethvt 4.05 $yu 0.84 0.15 1]                         ;# NA | NB | VPWR
set m3 [fet pfethvt [expr {[col $m4 1] + 0.145 + 0.075 - 0.285}] $yu 0.42 0.15 1] ;# VPWR | NB | NB
to_rail [col $m4 1] 3.3 $R
onecol [expr {[col $m4 1] - 0.085}] [expr {[col $m3 0] + 0.085}] [expr {$yu + 0.10}] [expr {$yu + 0.40}] [list [col $m4 1] [expr {$yu + 0.25}]]
set g3 [gate $m3 0]
set x9 [expr {[lindex $g3 0] - 0.285}]                           ;# M9 strip so its gate sits on M3's column
set m9 [fet nfet $x9 $yd 0.42 0.15 1]                             ;# NE1 | NB | NB
# M8 (lvt) is MIN_N's second finger (lvtn.3/lvtn.9 keep lvt away from M9 and
# the hvt pfets); NE1 in li across to M9
rect li1 [expr {[col $minn 2] - 0.085}] [expr {$yd + 0.045}] [expr {[col $m9 0] + 0.085}] [expr {$yd + 0.215}]
# NB poly: M9 gate column down to M3, bridge to M4's gate, contact to the NB column
rect poly [lindex $g3 0] [expr {$yu + 0.42}] [lindex $g3 1] $yd
set g4 [gate $m4 0]
rect poly [lindex $g4 0] 4.03 [lindex $g3 1] 4.20
rect poly [lindex $g4 0] [expr {$yu + 0.84}] [lindex $g4 1] 4.20
set xnb [col $m3 1]
polycon [expr {$xnb - 0.055}] 4.25 h
rect poly [lindex $g3 0] 4.115 [expr {$xnb + 0.08}] 4.385
rect li1 [expr {$xnb - 0.085}] 3.155 [expr {$xnb + 0.085}] [expr {$yd + 0.375}]
# A: poly bridge over band D from MIN_N's gate to M8's gate
rect poly [lindex $ga 0] [expr {$yd + 0.55}] [lindex [gate $minn 1] 1] [expr {$yd + 0.70}]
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
cut mcon $xna 2.19
cut mcon [col $m2 1] 1.0
rect met1 [expr {[col $m2 1] - 0.145}] 0.885 [expr {$xna + 0.115}] 1.115
rect met1 [expr {$xna - 0.115}] 0.885 [expr {$xna + 0.115}] 2.34

ulvls::pin A met1 [expr {$xa - 0.145}] 1.62 [expr {$xa + 0.145}] 2.30 input signal
ulvls::pin X met1 [expr {$xx - 0.115}] 0.40 [expr {$xx + 0.115}] 2.24 output signal
ulvls::frame_ports
# internal nodes, named as in the paper (A..D -> NA..ND); after the ports,
# since "port make" takes the labels inside its box
ulvls::netlabel NA li1 $xna 2.6
ulvls::netlabel NB li1 $xv 3.0
ulvls::netlabel NC li1 [expr {[col $m1 1] + 0.2}] [expr {$yb + 0.16}]
ulvls::netlabel ND li1 [expr {$xm7 + 0.5}] 1.1
ulvls::netlabel INB li1 $xi 2.9
ulvls::netlabel NE1 ndiff [expr {[col $m9 0]}] [expr {$yd + 0.21}]
ulvls::finish $cell $env(ULVLS_OUT)
quit -noprompt
