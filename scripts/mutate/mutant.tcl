# Apply one mutant's edit (edit.tcl from gen.py) to the copy of a built cell in
# ULVLS_DIR, save it and write its GDS; then Magic drc(full) of the cell in a
# tap|cell|tap row, flattened, as scripts/checks/drc_magic.tcl does. Prints
#   RULE <n> <message> (first at ...)   and   DRC <row> <count>
# and writes <dir>/mutrow__<cell>.gds for the KLayout deck.
# env: ULVLS_DIR, ULVLS_CELL, ULVLS_BUILD (for the tap cell), ULVLS_DRC (0 = skip the row)
set dir  $env(ULVLS_DIR)
set cell $env(ULVLS_CELL)
set tap sky130_ulvls__tap_1
cd $dir
addpath $dir
addpath [file join $env(ULVLS_BUILD) $tap]
drc off
load $cell
source [file join $dir edit.tcl]
save $cell
gds write [file join $dir $cell.gds]
# ULVLS_DRC=0: the mutant is for LVS only
if {[info exists env(ULVLS_DRC)] && !$env(ULVLS_DRC)} { quit -noprompt }
# widths from the abutment box (FIXED_BBOX, internal units)
set w [lindex [property FIXED_BBOX] 2]
load $tap
set tw [lindex [property FIXED_BBOX] 2]
set row mutrow__$cell
load $row -silent
set x 0
foreach {c cw} [list $tap $tw $cell $w $tap $tw] {
    box ${x}i 0i ${x}i 0i
    getcell $c
    incr x $cw
}
save $row
# flattened for the same reason as drc_magic.tcl (nwell.4 across cells)
flatten -nolabels ${row}_flat
load ${row}_flat
drc style drc(full)
select top cell
drc check
drc catchup
set n 0
foreach {msg boxes} [drc listall why] {
    set at [lmap v [lindex $boxes 0] {format %.3f [expr {$v * 0.005}]}]
    puts "RULE [llength $boxes] $msg (first at $at um)"
    incr n [llength $boxes]
}
puts "DRC $row $n"
load $row
gds write [file join $dir $row.gds]
quit -noprompt
