# Placement helpers for test arrangements (rows, arrays) built from leaf cells.
namespace eval place {}
# Cells are placed by their abutment box (FIXED_BBOX) origin.

set ::KIT_MAG [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]

# Width in um of a cell's abutment box, read from its .mag file on the search
# path (loading the cell would change the edit cell).
proc place::width {cell} {
    variable widths
    if {![info exists widths($cell)]} {
        foreach dir [concat [path search] [list $::KIT_MAG]] {
            set f [file join [subst $dir] $cell.mag]
            if {![file exists $f]} continue
            set fh [open $f]
            set text [read $fh]
            close $fh
            if {[regexp {FIXED_BBOX (-?\d+) -?\d+ (-?\d+)} $text -> x0 x1]} {
                set widths($cell) [expr {($x1 - $x0) * 0.005}]
                break
            }
        }
    }
    if {![info exists widths($cell)]} { error "no FIXED_BBOX found for cell $cell" }
    return $widths($cell)
}

# Place cell at (x,y) um in the current edit cell; flip 1 = MX (upside down).
proc place::at {cell x y {flip 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$flip} { getcell $cell v } else { getcell $cell }
}

# One "column" of a double-height row: ours are one cell; a kit cell (single
# height) is stacked R0 in the bottom row and MX in the top row.
proc place::column {cell x y flip} {
    if {[string match sky130_fd_sc_hd__* $cell]} {
        # rails of a double row are symmetric: kit cells always go R0 below, MX above
        place::at $cell $x $y 0
        place::at $cell $x [expr {$y + $::ROW_H}] 1
    } else {
        place::at $cell $x $y $flip
    }
}

# Place a sequence of columns in a double-height row at height y; returns the row width.
proc place::row {cells y flip} {
    set x 0.0
    foreach c $cells {
        place::column $c $x $y $flip
        set x [expr {$x + [place::width $c]}]
    }
    return $x
}
