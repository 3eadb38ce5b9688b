# MACRO_PLACEMENT_TCL of ulvls_demo: bank32 fixed at the right of the core,
# clear of the leaf double row (leafrow.tcl, left), on a VGND row boundary.
set blk [ord::get_db_block]
set core [$blk getCoreArea]
foreach i [$blk getInsts] {
    if {![[$i getMaster] isBlock]} continue
    set w [[$i getMaster] getWidth]
    # 20 um from the core's right edge, 2 double rows up; x on the site grid
    set x [expr {[$core xMax] - $w - 20000}]
    set x [expr {[$core xMin] + (($x - [$core xMin]) / 460) * 460}]
    set y [expr {[$core yMin] + 2 * 5440}]
    $i setOrient R0
    $i setLocation $x $y
    $i setPlacementStatus FIRM
    puts "macro_place: [$i getName] at [expr {$x / 1000.0}] [expr {$y / 1000.0}]"
}
