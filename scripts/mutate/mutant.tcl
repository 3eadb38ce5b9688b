# Apply one mutant's edit (edit.tcl from gen.py) to the copy of a built cell in
# ULVLS_DIR, save it and write its GDS; then Magic drc(full) of the cell in a
# tap|cell|tap row, flattened (ulvls::drc_flat, as scripts/checks/drc_magic.tcl). Prints
#   RULE <row> <n> <message> (first at ...)   and   DRC <row> <count>
# and writes <dir>/mutrow__<cell>.gds for the KLayout deck.
# env: ULVLS_DIR, ULVLS_CELL, ULVLS_BUILD (for the tap cell), ULVLS_DRC (0 = skip the row)
set dir  $env(ULVLS_DIR)
set cell $env(ULVLS_CELL)
set tap sky130_ulvls__tap_1
# ulvls::drc_flat: the flattened drc(full) counter of the leaf DRC rows
source [file join [file dirname [info script]] .. magic ulvls.tcl]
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
drc style drc(full)
ulvls::drc_flat $row
load $row
gds write [file join $dir $row.gds]
quit -noprompt
