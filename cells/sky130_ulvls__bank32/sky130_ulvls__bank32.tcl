# sky130_ulvls__bank32: four sky130_ulvls__bank8 tiles stacked in one column
# (32 double-height rows). Bit 8 t + i = row i of tile t.
#   A[31:0] met3 pins on the left edge, X[31:0] on the right edge, on sky130hd
#   met3 tracks (y = 0.34 + 0.68 k; pin centres at 1.70 + 5.44 n).
#   VGND, VPWR, VDDL: met4 stripes over the full height (a PDN straps them on met5).
# The bank8 tile is drawn in this session by its own script (nested), so mode
# and leaves are the same: env ULVLS_BANK_MODE gds (default) | drc, ULVLS_OUT.
# usage: ULVLS_OUT=<dir> scripts/magic/run.sh <this file> <log>
set here [file dirname [info script]]
set out32 $env(ULVLS_OUT)
set name32 sky130_ulvls__bank32
set tile sky130_ulvls__bank8
set mode gds
if {[info exists env(ULVLS_BANK_MODE)] && $env(ULVLS_BANK_MODE) ne ""} { set mode $env(ULVLS_BANK_MODE) }
if {$mode eq "drc"} { drc style drc(full) }   ;# at top level (fails inside a proc)

set ::BANK_NESTED 1
set env(ULVLS_BANK_SHIFTER) rwcm
source [file join $here .. $tile $tile.tcl]
unset ::BANK_NESTED
# from the tile script: W (tile width), H (tile height), NBIT, TRK, STRIPE()

set NT 4
set H32 [expr {$NT * $H}]
load $name32 -silent
select top cell
erase *
property FIXED_BBOX "0 0 [expr {round($W / 0.005)}] [expr {round($H32 / 0.005)}]"
property LEFclass BLOCK
for {set t 0} {$t < $NT} {incr t} {
    place::at $tile 0 [expr {$t * $H}]
}
select top cell
set ulvls::port_index 0
array unset ulvls::ports
# pins over the tiles' own pin shapes (painted here too, so the labels sit on
# paint of this cell), in the schematic's port order (buses MSB first, as
# xschem writes A[31:0]; the LVS check compares the .subckt orders)
for {set n [expr {$NT * $NBIT - 1}]} {$n >= 0} {incr n -1} {
    set y [expr {$n * $CELL_H + $TRK}]
    ulvls::rect met3 0 [expr {$y - 0.165}] 0.80 [expr {$y + 0.165}]
    ulvls::pin A\[$n\] met3 0 [expr {$y - 0.165}] 0.80 [expr {$y + 0.165}] input signal
}
for {set n [expr {$NT * $NBIT - 1}]} {$n >= 0} {incr n -1} {
    set y [expr {$n * $CELL_H + $TRK}]
    ulvls::rect met3 [expr {$W - 0.80}] [expr {$y - 0.165}] $W [expr {$y + 0.165}]
    ulvls::pin X\[$n\] met3 [expr {$W - 0.80}] [expr {$y - 0.165}] $W [expr {$y + 0.165}] output signal
}
foreach {net use} {VDDL power VPWR power VGND ground} {
    lassign $STRIPE($net) x0 x1
    ulvls::rect met4 $x0 0 $x1 $H32
    ulvls::pin $net met4 $x0 0 $x1 $H32 inout $use
}
bank::finish $name32 $out32
quit -noprompt
