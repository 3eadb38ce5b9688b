# sky130_ulvls__lsbuf_wcm_1: Wilson current-mirror up-shifter (paper Fig. 2).
# Nodes A, B, C, D of the paper are nets NA, NB, NC, ND (pin A is the input).
# Device sizes follow the schematic (sky130_ulvls__lsbuf_wcm_1.sch); LVS checks them.
#
# Floorplan (double height, 15 sites; lsbuf_rwcm_1 has 14: the lvt M5 is 0.35 long):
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
set W 6.90
set W4 0.84                                         ;# M4 width (schematic)
set L34 0.17                                        ;# M3/M4 length (schematic)
set ISL {1.46 2.60}                                 ;# VDDL island x span
set NWX [expr {[lindex $ISL 1] + $NWELL_SPACE}]     ;# VDDH nwell starts here (3.87)
ulvls::begin $cell $W -nwell [list [list $NWX [expr {$W + $NW_EXT}]]] -lirails vgnd
set H $CELL_H
set R $ROW_H
set yb 0.30                                  ;# bottom of band-A diffusions
set yd 4.55                                  ;# bottom of band-D diffusions
set yp 1.485                                 ;# bottom of lower pfets
set yu 3.11                                  ;# bottom of upper pfets
# pfet source column to a met1 rail: mcon on the contact, met1 strip to the rail
# (met1 0.03 past the mcon sideways, 0.06 at the far end: met1.4/met1.5)
proc m1_to_rail {x y yr} {
    cut mcon $x $y
    rect met1 [expr {$x - 0.115}] [expr {min($y - 0.145, $yr)}] [expr {$x + 0.115}] [expr {max($y + 0.145, $yr)}]
}
# no pwell under the left neighbour's VDDH nwell overhang (this cell's own VDDH
# nwell starts at NWX): a flattened row would otherwise cut that overhang
box 0um ${NW_Y0}um ${NW_EXT}um ${NW_Y1}um
erase pwell

# ---- left, bottom: M2 | M1 ------------------------------------------------
# M2, M1 (lvt) start higher than band A: their LVTN (0.18 round the gate)
# keeps 0.19 from the bottom edge, so a mirrored neighbour's is 0.38 away (lvtn.2)
set yl [expr {$LVTN_ENC + $LVTN_SPACE / 2.0}]
set m2 [fet nfetlvt 0.65 $yl 1.26 0.15 1]    ;# VGND | INB | NA
set m1 [fet nfetlvt 1.64 $yl 1.00 0.15 1]    ;# VGND | A   | NC
to_rail [col $m2 0] 0.5 0
to_rail [col $m1 0] 0.5 0

# ---- left, top: VDDL island with MIN_P, band D: MIN_N ------------------------
rect nwell [lindex $ISL 0] [expr {$R + $RAIL_HW + 0.06}] [lindex $ISL 1] 4.21
set minp [fet pfet 1.64 3.20 0.42 0.15 1]    ;# INB | A | VDDL
set minn [fet nfetlvt 1.64 $yd 0.42 0.15 1]  ;# INB | A | VGND
# island ntap: a separate tap 0.27 below MIN_P's diffusion (a tap butted to
# the diffusion would sit within 0.27 of the pfet gate, diff/tap.3); the island
# nwell reaches down under the VPWR rail to enclose it (0.18, diff/tap.10)
set tx [expr {[col $minp 1] + 0.06}]
rect nwell [lindex $ISL 0] 2.34 [lindex $ISL 1] 3.02
rect nsubdiff [expr {$tx - 0.145}] 2.52 [expr {$tx + 0.145}] 2.93
cut nsc $tx 2.725
rect li1 [expr {$tx - 0.085}] 2.56 [expr {$tx + 0.085}] 2.89
rect li1 [expr {[col $minp 1] - 0.085}] 2.64 [expr {$tx + 0.085}] 2.81
rect li1 [expr {[col $minp 1] - 0.085}] 2.64 [expr {[col $minp 1] + 0.085}] 3.245
# VDDL contact, A column, INB to M2, A pad (shared by all shifters)
lassign [ulvls::input_stage $m1 $m2 $minp $minn $yl $yd] ga xi xa

# ---- right, bottom row: MO1 (NA -> ND) and MO2 (ND -> X) ---------------------
set mo1p [fet pfethvt 4.05 $yp 0.42 1.00 1]                       ;# ND | NA | VPWR
# MO2 shares MO1's VPWR contact; its taller diffusion starts 0.075 right of
# MO1's poly (poly.4), so it has no contact column of its own on the left
set mo2p [fet pfethvt [expr {[lindex [gate $mo1p 0] 1] + 0.075}] $yp 0.84 0.15 1 {0 1}]  ;# VPWR | ND | X
# nmos: MN1 (ND | NA | VGND) under MO1's wide poly, MN2 (VGND | ND | X) under
# MO2's gate, sharing MN1's VGND contact
set mn1 [fet nfet [expr {[lindex [gate $mo1p 0] 1] - 0.44}] $yb 0.42 0.15 1]
set mn2 [fet nfet [expr {[lindex [gate $mo2p 0] 0] - 0.25}] $yb 0.42 0.15 1 {0 1}]
m1_to_rail [col $mo1p 1] 1.735 [expr {$R - $RAIL_HW}]
to_rail [col $mn1 1] 0.5 0
set g [gate $mn1 0]
rect poly [lindex $g 0] [expr {$yb + 0.42}] [lindex $g 1] $yp
set g [gate $mn2 0]
rect poly [lindex $g 0] [expr {$yb + 0.42}] [lindex $g 1] $yp
set xnd [gx $mn2 0]
polycon $xnd 1.1 v
rect li1 [expr {[col $mo1p 0] - 0.085}] 1.015 $xnd 1.185
rect li1 [expr {[col $mn1 0] - 0.085}] [expr {$yb + 0.045}] [expr {[col $mn1 0] + 0.085}] 1.185
rect li1 [expr {[col $mo1p 0] - 0.085}] 1.015 [expr {[col $mo1p 0] + 0.085}] 1.86
set xx [col $mn2 1]
cut mcon $xx 0.56
cut mcon $xx 1.905
rect met1 [expr {$xx - 0.115}] 0.40 [expr {$xx + 0.115}] 2.24

# ---- right, top row: NC | M5 | NB | M3 | VPWR | M4 | NA ------------------------
# M5 is a low-Vt pfet (L 0.35 minimum): M3's standard-Vt gate sits 0.415 from
# it across the shared NB diffusion (lvtn.3b); M4's taller diffusion starts
# 0.075 right of M3's poly (poly.4) and uses M3's VPWR contact
set m5  [fet pfetlvt 4.05 $yu 0.42 0.35 1]                         ;# NC | M5=NA | NB
set m3  [fet pfet [expr {[lindex [gate $m5 0] 1] + 0.415 - 0.25}] $yu 0.42 $L34 1 {0 1}]  ;# . | M3=NB | VPWR
set m4  [fet pfet [expr {[lindex [gate $m3 0] 1] + 0.075}] $yu $W4 $L34 1 {0 1}]  ;# . | M4=NB | NA
set m53 [list [col $m5 0] [gate $m5 0] [col $m5 1] [gate $m3 0] [col $m3 1]]
set g5 [gate $m53 0]
m1_to_rail [col $m53 2] 3.32 [expr {$R + $RAIL_HW}]
# implant hints (internal units, 0.005 um): n+ as the frame; p+ from 1.355 (as
# the kit's cells, so no notch against a kit neighbour) up to 3.975 (0.38 below
# the p+ of the tap cell's upper ptap, psdm.1); above 3.60 it stops 0.38 short
# of the right edge (a kit cell one tap further right runs its p+ 0.38 past its
# own edge into that tap at y >= 4.025)
proc iu {v} { expr {round($v / 0.005)} }
set iW [iu $W]
set ulvls_hints(NSDM) [list 0 [iu [lindex $NSDM_BOT 0]] $iW [iu [lindex $NSDM_BOT 1]] \
    0 [iu [lindex $NSDM_TOP 0]] $iW [iu [lindex $NSDM_TOP 1]]]
set ulvls_hints(PSDM) [list [iu $NWX] [iu 1.355] $iW [iu 3.60] \
    [iu $NWX] [iu 3.60] [iu [expr {$W - 0.38}]] [iu 3.975]]
foreach k {NSDM PSDM} { dict set ulvls::hints $k $ulvls_hints($k) }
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
# close the notch between the contact's poly pad and MO1's poly (poly.2)
rect poly [lindex $g5 0] [expr {$yp + 0.42 + 0.13}] [expr {$xna + 0.135}] 2.06
set xm4 [col $m4 1]
rect li1 [expr {$xna - 0.085}] 2.225 [expr {$xna + 0.085}] 2.635
rect li1 [expr {$xna - 0.085}] 2.465 [expr {$xm4 + 0.085}] 2.635
rect li1 [expr {$xm4 - 0.085}] 2.465 [expr {$xm4 + 0.085}] 3.3
cut mcon $xna 2.225
cut mcon [col $m2 1] 1.0
rect met1 [expr {[col $m2 1] - 0.145}] 0.885 [expr {$xna + 0.145}] 1.115
rect met1 [expr {$xna - 0.145}] 0.885 [expr {$xna + 0.145}] 2.34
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
