# sky130_ulvls__lsbuf_wcm_1: Wilson current-mirror up-shifter (paper Fig. 2).
# Nodes A, B, C, D of the paper are nets NA, NB, NC, ND (pin A is the input).
# Device sizes follow the schematic (sky130_ulvls__lsbuf_wcm_1.sch); LVS checks them.
#
# Floorplan (double height, 14 sites), as lsbuf_rwcm_1:
#   left  (x < 3.87): bottom: tall lvt nfets M2, M1; top: the VDDL island with
#         MIN_P and its ntap; band D: MIN_N. One poly column carries A from M1
#         through MIN_P to MIN_N.
#   right (x >= 3.87, VDDH nwell): bottom row = output inverters MO1, MO2; top
#         row = NC | M5 | NB | M3 | VPWR | M4 | NA. M5's gate (NA) and MO1's gate
#         share one poly column under the VPWR rail.
# The right-hand pfet sources reach VPWR through met1 so li1 can cross under the rail.
# usage: ULVLS_OUT=<outdir> magic -dnull -noconsole -rcfile $RC <this file>
source [file join [file dirname [info script]] .. .. scripts magic ulvls.tcl]
namespace import ulvls::rect ulvls::cut ulvls::fet ulvls::polycon ulvls::via_m1_m2 ulvls::to_rail ulvls::col ulvls::gate ulvls::gx
set cell sky130_ulvls__lsbuf_wcm_1
set W 6.44
set W4 0.84                                         ;# M4 width (schematic)
set ISL {1.46 2.60}                                 ;# VDDL island x span
set NWX [expr {[lindex $ISL 1] + $NWELL_SPACE}]     ;# VDDH nwell starts here (3.87)
ulvls::begin $cell $W -nwell [list [list $NWX [expr {$W + $NW_EXT}]]] -lirails 0
set H $CELL_H
set R $ROW_H
set yb 0.30                                  ;# bottom of band-A diffusions
set yd 4.55                                  ;# bottom of band-D diffusions
set yp 1.485                                 ;# bottom of lower pfets
set yu 3.11                                  ;# bottom of upper pfets
# pfet source column to a met1 rail: mcon on the contact, met1 strip to the rail
proc m1_to_rail {x y yr} {
    cut mcon $x $y
    rect met1 [expr {$x - 0.115}] [expr {min($y - 0.115, $yr)}] [expr {$x + 0.115}] [expr {max($y + 0.115, $yr)}]
}

# ---- left, bottom: M2 | M1 ------------------------------------------------
set m2 [fet nfetlvt 0.65 $yb 1.26 0.15 1]    ;# VGND | INB | NA
set m1 [fet nfetlvt 1.64 $yb 1.00 0.15 1]    ;# VGND | A   | NC
to_rail [col $m2 0] 0.5 0
to_rail [col $m1 0] 0.5 0

# ---- left, top: VDDL island with MIN_P, band D: MIN_N ------------------------
rect nwell [lindex $ISL 0] [expr {$R + $RAIL_HW + 0.06}] [lindex $ISL 1] 4.21
set minp [fet pfet 1.64 3.20 0.42 0.15 1]    ;# INB | A | VDDL
set minn [fet nfetlvt 1.64 $yd 0.42 0.15 1]  ;# INB | A | VGND
set tx [expr {[col $minp 1] + 0.06}]
rect nsubdiff [expr {$tx - 0.145}] 3.62 [expr {$tx + 0.145}] 4.03
cut nsc $tx 3.825
rect li1 [expr {[col $minp 1] - 0.085}] 3.245 [expr {$tx + 0.085}] 3.99
cut mcon [col $minp 1] 3.48
via_m1_m2 [col $minp 1] 3.48
to_rail [col $minn 1] 4.8 $H
# A: poly column from M1 through MIN_P to MIN_N (between the gates only)
set ga [gate $m1 0]
rect poly [lindex $ga 0] [expr {$yb + 1.0}] [lindex $ga 1] 3.20
rect poly [lindex $ga 0] 3.62 [lindex $ga 1] $yd
# INB: MIN_P and MIN_N (left column), down under the rail to M2's gate
set xi [col $minp 0]
rect li1 [expr {$xi - 0.085}] 2.315 [expr {$xi + 0.085}] [expr {$yd + 0.375}]
set xg2 [gx $m2 0]
polycon $xg2 1.835 v
rect poly [lindex [gate $m2 0] 0] [expr {$yb + 1.26}] [lindex [gate $m2 0] 1] 1.835
rect li1 [expr {$xg2 - 0.085}] 1.835 [expr {$xg2 + 0.085}] 2.485
rect li1 [expr {$xg2 - 0.085}] 2.315 [expr {$xi + 0.085}] 2.485
# A pin: poly contact on the column, met1 pad
set xa [expr {[lindex $ga 1] + 0.055}]
polycon $xa 2.0 v
rect poly [lindex $ga 0] 1.865 [expr {$xa + 0.135}] 2.135
cut mcon $xa 2.0
rect met1 [expr {$xa - 0.145}] 1.62 [expr {$xa + 0.145}] 2.30

# ---- right, bottom row: MO1 (NA -> ND) and MO2 (ND -> X) ---------------------
set mo1p [fet pfethvt 4.05 $yp 0.42 1.00 1]                       ;# ND | NA | VPWR
set mo2p [fet pfethvt [expr {[col $mo1p 1] - 0.14}] $yp 0.84 0.15 1]  ;# VPWR | ND | X
set xn [expr {[lindex [gate $mo2p 0] 0] - 0.715}]
set mon  [fet nfet $xn $yb 0.42 0.15 2]                           ;# ND | NA | VGND | ND | X
m1_to_rail [col $mo1p 1] 1.735 [expr {$R - $RAIL_HW}]
to_rail [col $mon 1] 0.5 0
set g [gate $mon 0]
rect poly [lindex $g 0] [expr {$yb + 0.42}] [lindex $g 1] $yp
set g [gate $mon 1]
rect poly [lindex $g 0] [expr {$yb + 0.42}] [lindex $g 1] $yp
set xnd [gx $mon 1]
polycon $xnd 1.1 v
rect li1 [expr {[col $mo1p 0] - 0.085}] 1.015 $xnd 1.185
rect li1 [expr {[col $mon 0] - 0.085}] [expr {$yb + 0.045}] [expr {[col $mon 0] + 0.085}] 1.185
rect li1 [expr {[col $mo1p 0] - 0.085}] 1.015 [expr {[col $mo1p 0] + 0.085}] 1.86
set xx [col $mon 2]
cut mcon $xx 0.51
cut mcon $xx 1.905
rect met1 [expr {$xx - 0.115}] 0.40 [expr {$xx + 0.115}] 2.24

# ---- right, top row: NC | M5 | NB | M3 | VPWR | M4 | NA ------------------------
set m53 [fet pfethvt 4.05 $yu 0.42 0.15 2]                        ;# NC | M5=NA | NB | M3=NB | VPWR
set m4  [fet pfethvt [expr {[col $m53 2] - 0.14}] $yu $W4 0.15 1]  ;# VPWR | NB | NA
set g5 [gate $m53 0]
rect pfet [lindex $g5 0] $yu [lindex $g5 1] [expr {$yu + 0.42}]   ;# M5 is a standard-Vt pfet
m1_to_rail [col $m53 2] 3.32 [expr {$R + $RAIL_HW}]
# NB: M3 diode and M4 gate, bridged above the strip, contact to the NB column
set g3 [gate $m53 1]
set g4 [gate $m4 0]
rect poly [lindex $g3 0] [expr {$yu + 0.42}] [lindex $g3 1] 4.20
rect poly [lindex $g4 0] [expr {$yu + $W4}] [lindex $g4 1] 4.20
rect poly [expr {[col $m53 1] - 0.055}] 4.03 [lindex $g4 1] 4.20
polycon [col $m53 1] 4.25 v
rect li1 [expr {[col $m53 1] - 0.085}] 3.2 [expr {[col $m53 1] + 0.085}] 4.25
# NA: one poly column from MO1's gate up under the rail to M5's gate, with the
# contact for the li from M4's drain and the met1 to M2's drain
set xna [gx $m53 0]
if {[ulvls::mutant] eq "fbcut"} {
    # damage: M5's gate cut from NA and tied to its source NB (always off)
    rect poly [lindex $g5 0] [expr {$yp + 0.42 + 0.13}] [lindex $g5 1] 2.36
    rect poly [lindex $g5 0] [expr {$yu + 0.42}] [lindex $g5 1] 4.20
    rect poly [lindex $g5 0] 4.03 [lindex $g4 1] 4.20
} else {
    rect poly [lindex $g5 0] [expr {$yp + 0.42 + 0.13}] [lindex $g5 1] [expr {$yu - 0.13}]
}
rect poly [lindex [gate $mo1p 0] 0] [expr {$yp + 0.42}] [lindex $g5 1] [expr {$yp + 0.42 + 0.13}]
polycon $xna 2.225 v
set xm4 [col $m4 1]
rect li1 [expr {$xna - 0.085}] 2.225 [expr {$xna + 0.085}] 2.635
rect li1 [expr {$xna - 0.085}] 2.465 [expr {$xm4 + 0.085}] 2.635
rect li1 [expr {$xm4 - 0.085}] 2.465 [expr {$xm4 + 0.085}] 3.3
cut mcon $xna 2.225
cut mcon [col $m2 1] 1.0
rect met1 [expr {[col $m2 1] - 0.115}] 0.885 [expr {$xna + 0.115}] 1.115
rect met1 [expr {$xna - 0.115}] 0.885 [expr {$xna + 0.115}] 2.34
# NC: M5's drain, left over the top row and down under the rail to M1's drain
set xv 3.45
set xc [col $m53 0]
rect li1 [expr {$xc - 0.085}] 3.2 [expr {$xc + 0.085}] 4.335
rect li1 [expr {$xv - 0.085}] 4.165 [expr {$xc + 0.085}] 4.335
rect li1 [expr {$xv - 0.085}] 1.475 [expr {$xv + 0.085}] 4.335
rect li1 [expr {[col $m1 1] - 0.085}] 1.475 [expr {$xv + 0.085}] 1.645
rect li1 [expr {[col $m1 1] - 0.085}] 1.2 [expr {[col $m1 1] + 0.085}] 1.645

ulvls::pin A met1 [expr {$xa - 0.145}] 1.62 [expr {$xa + 0.145}] 2.30 input signal
ulvls::pin X met1 [expr {$xx - 0.115}] 0.40 [expr {$xx + 0.115}] 2.24 output signal
ulvls::frame_ports
# internal nodes, named as in the paper (A..D -> NA..ND); after the ports,
# since "port make" takes the labels inside its box
ulvls::netlabel NA li1 $xm4 2.9
ulvls::netlabel NB li1 [col $m53 1] 3.9
ulvls::netlabel NC li1 $xv 3.0
ulvls::netlabel ND li1 [expr {$xnd - 0.5}] 1.1
ulvls::netlabel INB li1 $xi 2.9
ulvls::finish $cell $env(ULVLS_OUT)
quit -noprompt
