# Magic DRC, style drc(full), of each leaf cell in a tap|cell|tap row, and of an
# abutment array where every cell (and kit hd cells) sits next to every other,
# with a second, MX-flipped double row on top.
# Writes the GDS of every test layout (for the KLayout deck) and prints
#   DRC <layout> <count>   and   RULE <layout> <n> <message>
# env: ULVLS_OUT (output dir), ULVLS_BUILD (build dir), ULVLS_CELLS (leaf cells)
source [file join [file dirname [info script]] .. magic ulvls.tcl]
source [file join [file dirname [info script]] .. magic place.tcl]

set outdir $env(ULVLS_OUT)
cd $outdir
set cells  $env(ULVLS_CELLS)
set tap sky130_ulvls__tap_1
foreach c [lsort -unique [concat $cells $tap]] { addpath [file join $env(ULVLS_BUILD) $c] }
addpath $::KIT_MAG
drc style drc(full)
drc off

proc run_drc {top} {
    global outdir
    load $top
    ulvls::drc_flat $top
    load $top
    gds write [file join $outdir $top.gds]
}

# 1. each cell between two taps
foreach c $cells {
    load drcrow__$c -silent
    place::row [list $tap $c $tap] 0 0
    # save by bare name from the output dir: "save <path>" renames the cell to
    # the path, and the following "load drcrow__<c>" would make an empty cell
    save drcrow__$c
    run_drc drcrow__$c
}

# 2. abutment array: the sequence a0 a1 a0 a2 .. visits every ordered pair (and
# each cell next to itself; a shifter's right neighbour is always its tap);
# rows 2-4 repeat it MX, R0, R0.
set members [concat $cells sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__inv_1]
set pairs {}
foreach a $members {
    foreach b $members { lappend pairs $a $b }
}
# a tap every ~12 um, as a placer would (latch-up rule LU: diff within 15 um of a tap)
set seq [list $tap]
set run 0.0
foreach c $pairs {
    lappend seq $c
    set run [expr {$run + [place::width $c]}]
    # a shifter is always followed by its tap (NEEDS_TAP_RIGHT in tech.tcl)
    if {$run > 12.0 || $c in $::NEEDS_TAP_RIGHT} { lappend seq $tap; set run 0.0 }
}
lappend seq $tap
load drcarray -silent
# rows R0, MX, R0, R0: every vertical abutment a double-row placer can make
# (top to top, bottom to bottom, top to bottom)
place::row $seq 0 0
place::row $seq $CELL_H 1
# rows 3 and 4 start 1 and 3 sites further right, so every cell also has
# other cells (and kit cells) above and below it on the shared VGND rails
set kf sky130_fd_sc_hd__fill_1
place::row [concat $kf $seq] [expr {2 * $CELL_H}] 0
place::row [concat $kf $kf $kf $seq] [expr {3 * $CELL_H}] 0
save drcarray
run_drc drcarray
quit -noprompt
