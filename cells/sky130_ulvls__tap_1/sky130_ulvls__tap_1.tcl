# sky130_ulvls__tap_1: double-height well tap. Pwell of both rows to VGND (ptap),
# VDDH nwell to VPWR (ntap). Carries the VDDL strap so a row stays continuous.
# usage: ULVLS_OUT=<outdir> magic -dnull -noconsole -rcfile $RC <this file>
source [file join [file dirname [info script]] .. .. scripts magic ulvls.tcl]
set cell sky130_ulvls__tap_1
set w 0.46
ulvls::begin $cell $w

set xc 0.23
# Tap diffusions are 0.17 wide (x 0.145..0.315): 0.29 to the next tap across an
# abutment, >= 0.28 to a neighbour's diffusion kept 0.135 from its edge (diff/tap.3).
# Implants as the kit's tapvpwrvgnd_1 (the frame's hints would put nsdm over the
# ptaps and psdm over the ntap): psdm y 0.19..0.975 over each ptap (0.38 from the
# neighbours' psdm from 1.355), nsdm only at the rail edges and over the ntap
# (y 1.425..4.015: 0.38 from the neighbours' bottom/top nsdm ending at 1.045/4.395).
dict set ulvls::hints NSDM "0 -38 92 38 0 285 92 803 0 1050 92 1126"
dict set ulvls::hints PSDM "0 38 92 195 0 893 92 1050"
# ptap, bottom row: psubdiff + licon, li1 strap to the VGND rail
ulvls::rect psubdiff 0.145 0.32 0.315 0.845
ulvls::cut psc $xc 0.58
ulvls::rect li1 0.145 0 0.315 0.845
# ptap, top row (mirror)
ulvls::rect psubdiff 0.145 [expr {$CELL_H - 0.845}] 0.315 [expr {$CELL_H - 0.32}]
ulvls::cut psc $xc [expr {$CELL_H - 0.58}]
ulvls::rect li1 0.145 [expr {$CELL_H - 0.845}] 0.315 $CELL_H
# ntap on the middle rail, in the VDDH nwell
ulvls::rect nsubdiff 0.145 [expr {$ROW_H - 0.62}] 0.315 [expr {$ROW_H + 0.62}]
foreach dy {-0.40 0.40} { ulvls::cut nsc $xc [expr {$ROW_H + $dy}] }
ulvls::rect li1 0.145 [expr {$ROW_H - 0.57}] 0.315 [expr {$ROW_H + 0.57}]

ulvls::frame_ports 0
ulvls::finish $cell $env(ULVLS_OUT)
quit -noprompt
