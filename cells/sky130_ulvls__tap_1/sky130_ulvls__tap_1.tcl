# sky130_ulvls__tap_1: double-height well tap. Pwell of both rows to VGND (ptap),
# VDDH nwell to VPWR (ntap). Carries the VDDL strap so a row stays continuous.
# usage: ULVLS_OUT=<outdir> magic -dnull -noconsole -rcfile $RC <this file>
source [file join [file dirname [info script]] .. .. scripts magic ulvls.tcl]
set cell sky130_ulvls__tap_1
set w 0.46
ulvls::begin $cell $w

set xc 0.23
# ptap, bottom row: psubdiff + licons, li1 strap to the VGND rail
ulvls::rect psubdiff 0.125 0.14 0.335 0.96
ulvls::cut psc $xc 0.35
ulvls::cut psc $xc 0.75
ulvls::rect li1 0.145 0 0.315 0.92
# ptap, top row (mirror)
ulvls::rect psubdiff 0.125 [expr {$CELL_H - 0.96}] 0.335 [expr {$CELL_H - 0.14}]
ulvls::cut psc $xc [expr {$CELL_H - 0.35}]
ulvls::cut psc $xc [expr {$CELL_H - 0.75}]
ulvls::rect li1 0.145 [expr {$CELL_H - 0.92}] 0.315 $CELL_H
# ntap on the middle rail, in the VDDH nwell
ulvls::rect nsubdiff 0.125 [expr {$ROW_H - 0.62}] 0.335 [expr {$ROW_H + 0.62}]
foreach dy {-0.40 0.40} { ulvls::cut nsc $xc [expr {$ROW_H + $dy}] }
ulvls::rect li1 0.145 [expr {$ROW_H - 0.57}] 0.315 [expr {$ROW_H + 0.57}]

ulvls::frame_ports 0
ulvls::finish $cell $env(ULVLS_OUT)
quit -noprompt
