# sky130_ulvls__tie_1: tie-high (HI) and tie-low (LO) in the VDDH domain.
# Cross-coupled pair, no rail short: MP (pfet_01v8_hvt, VPWR->HI, gate LO) and
# MN (nfet_01v8, LO->VGND, gate HI). Bottom row only; the top row carries rails.
# usage: ULVLS_OUT=<outdir> magic -dnull -noconsole -rcfile $RC <this file>
source [file join [file dirname [info script]] .. .. scripts magic ulvls.tcl]
set cell sky130_ulvls__tie_1
ulvls::begin $cell 1.38
namespace import ulvls::rect ulvls::cut

# ndiff 0.325 from the left edge: a shifter whose ndiff ends 0.31 from its right
# edge, stacked diagonally (rows shifted a site), then keeps its grown nsdm 0.38
# from ours, so Magic's nsdm bridge does not fill into the tap_1 psdm between
# (GDS patches leaving nsdm.1 slivers there, KLayout deck)
set x0 0.24
set xs [expr {$x0 + 0.23}]        ;# source contact column
set g0 [expr {$xs + 0.14}]        ;# gate left edge
set g1 [expr {$g0 + 0.15}]        ;# gate right edge (L = 0.15)
set xd [expr {$g1 + 0.16}]        ;# drain contact column (LO below, HI above)
set dx0 [expr {$xs - 0.145}]
set dx1 [expr {$xd + 0.145}]

# MN: nfet W 0.42, diff y 0.25..0.67
rect ndiff $dx0 0.25 $dx1 0.67
rect nfet $g0 0.25 $g1 0.67
cut ndiffc $xs 0.46
cut ndiffc $xd 0.46
rect li1 [expr {$xs - 0.085}] 0 [expr {$xs + 0.085}] 0.625    ;# source to VGND
# MN gate up to a poly contact on the left (HI)
set yhn 0.945
rect poly $g0 0.12 $g1 0.25
rect poly $g0 0.67 $g1 [expr {$yhn + 0.135}]
rect poly [expr {$xs - 0.165}] [expr {$yhn - 0.135}] $g1 [expr {$yhn + 0.135}]   ;# 0.08 past the licon in x (licon.8a)
cut pc $xs $yhn
rect li1 [expr {$xs - 0.165}] [expr {$yhn - 0.085}] [expr {$xs + 0.165}] [expr {$yhn + 0.085}]
cut mcon $xs $yhn

# MP: pfet_01v8_hvt W 0.42, diff y 1.75..2.17
rect pdiff $dx0 1.75 $dx1 2.17
rect pfethvt $g0 1.75 $g1 2.17
cut pdiffc $xs 1.96
cut pdiffc $xd 1.96
rect li1 [expr {$xs - 0.085}] 1.795 [expr {$xs + 0.085}] $ROW_H   ;# source to VPWR
rect li1 [expr {$xd - 0.085}] 1.795 [expr {$xd + 0.085}] 2.125   ;# drain (HI)
cut mcon $xd 1.96
# MP gate down to a poly contact on the drain column of MN (LO)
set ylp 1.43
rect poly $g0 2.17 $g1 2.30
rect poly $g0 [expr {$ylp - 0.135}] $g1 1.75
rect poly $g0 [expr {$ylp - 0.135}] [expr {$xd + 0.165}] [expr {$ylp + 0.135}]   ;# 0.08 past the licon in x (licon.8a)
cut pc $xd $ylp
rect li1 [expr {$xd - 0.085}] 0.295 [expr {$xd + 0.085}] [expr {$ylp + 0.165}] ;# LO: MN drain to MP gate
cut mcon $xd 1.0

# met1: HI from MP drain to MN gate; LO pad on its li column. met1 ends 0.06
# past each mcon along the wire (met1.5)
rect met1 [expr {$xs - 0.115}] [expr {$yhn - 0.145}] [expr {$xs + 0.115}] 2.075
rect met1 [expr {$xs - 0.115}] 1.845 [expr {$xd + 0.145}] 2.075
rect met1 [expr {$xd - 0.115}] 0.62 [expr {$xd + 0.115}] 1.38

ulvls::pin HI met1 [expr {$xs - 0.115}] 1.845 [expr {$xd + 0.115}] 2.075 output signal
ulvls::pin LO met1 [expr {$xd - 0.115}] 0.62 [expr {$xd + 0.115}] 1.38 output signal
ulvls::frame_ports
ulvls::finish $cell $env(ULVLS_OUT)
quit -noprompt
