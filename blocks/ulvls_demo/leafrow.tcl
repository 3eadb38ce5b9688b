# TAPCELL_TCL hook: place every leaf cell of the library once, abutted in one
# double row (so their VDDL met2 straps form one line the PDN can reach), FIRM,
# then let the platform insert its kit well taps around them.
# The tap and fill cells have no signal pins: they are created here, not in RTL.
set ulvls_block [ord::get_db_block]
set ulvls_db [ord::get_db]
proc ulvls_master {name} {
    set m [[ord::get_db] findMaster $name]
    if {$m eq "NULL"} { error "leafrow: no master $name (library LEF not read?)" }
    return $m
}
# a library tap right of every shifter: a shifter's VDDH nwell (VPB) reaches
# only its right edge, and the tap's nwell overlaps it there
set ulvls_order {
    tap  ulvls_tap0  sky130_ulvls__tap_1
    inst u_wcm       sky130_ulvls__lsbuf_wcm_1
    tap  ulvls_tap1  sky130_ulvls__tap_1
    inst u_rwcm      sky130_ulvls__lsbuf_rwcm_1
    tap  ulvls_tap2  sky130_ulvls__tap_1
    inst u_iso       sky130_ulvls__lsbuf_rwcm_iso_1
    tap  ulvls_tap3  sky130_ulvls__tap_1
    inst u_tie       sky130_ulvls__tie_1
    fill ulvls_fill1 sky130_ulvls__fill_1
    fill ulvls_fill2 sky130_ulvls__fill_2
    fill ulvls_fill4 sky130_ulvls__fill_4
}
# no rows under the macro and its PDN halo
cut_rows -halo_width_x 2 -halo_width_y 2
# double rows, lowest first; take the one nearest the core middle
set dbl {}
foreach r [$ulvls_block getRows] {
    if {[[$r getSite] getName] eq "sky130_ulvls_dbl"} { lappend dbl [list [lindex [$r getOrigin] 1] $r] }
}
if {![llength $dbl]} { error "leafrow: no sky130_ulvls_dbl rows (ADDITIONAL_SITES?)" }
set dbl [lsort -integer -index 0 $dbl]
set ymid [lindex $dbl [expr {[llength $dbl] / 2}] 0]
# rows are cut around the macro: take the leftmost piece at that height
set row ""
foreach e $dbl {
    lassign $e y r
    if {$y == $ymid && ($row eq "" || [lindex [$r getOrigin] 0] < [lindex [$row getOrigin] 0])} { set row $r }
}
set ry [lindex [$row getOrigin] 1]
set rx [lindex [$row getOrigin] 0]
set site_w [[$row getSite] getWidth]
set dbu [$ulvls_block getDefUnits]
set x [expr {$rx + int(round($::env(ULVLS_LEAF_X) * $dbu / $site_w)) * $site_w}]
foreach {kind name master} $ulvls_order {
    set m [ulvls_master $master]
    if {$kind eq "inst"} {
        set i [$ulvls_block findInst $name]
        if {$i eq "NULL"} { error "leafrow: instance $name missing from the netlist" }
        if {[[$i getMaster] getName] ne $master} { error "leafrow: $name is [[$i getMaster] getName], expected $master" }
    } else {
        set i [odb::dbInst_create $ulvls_block $m $name]
    }
    $i setOrient [$row getOrient]
    $i setLocation $x $ry
    $i setPlacementStatus FIRM
    set x [expr {$x + [$m getWidth]}]
}
# Guard bands: library fill cells in the double rows above and below the
# segment. The shifters' own rail contacts are not on the kit's rail-contact
# pitch, so a kit cell sharing the rail with them breaks mcon/licon spacing
# (kit deck ct.2/ct.1_b, Magic mcon.2/li.3); library fills are on the pitch the
# shifters were checked against (drc stage abutment array, MX-flipped rows).
set x_end $x
set x_beg [expr {$rx + int(round($::env(ULVLS_LEAF_X) * $dbu / $site_w)) * $site_w}]
set ng 0
foreach dy {5440 -5440} {
    set grow ""
    foreach e $dbl {
        lassign $e y r
        set rb [$r getBBox]
        if {$y == $ry + $dy && [$rb xMin] <= $x_beg && [$rb xMax] >= $x_end} { set grow $r }
    }
    if {$grow eq ""} { error "leafrow: no double row at [expr {($ry + $dy) / double($dbu)}] um for the guard band" }
    set gx $x_beg
    while {$gx < $x_end} {
        set left [expr {($x_end - $gx) / $site_w}]
        set f [expr {$left >= 4 ? 4 : ($left >= 2 ? 2 : 1)}]
        set m [ulvls_master sky130_ulvls__fill_$f]
        set i [odb::dbInst_create $ulvls_block $m ulvls_guard[incr ng]]
        $i setOrient [$grow getOrient]
        $i setLocation $gx [expr {$ry + $dy}]
        $i setPlacementStatus FIRM
        set gx [expr {$gx + [$m getWidth]}]
    }
}
puts "leafrow: $ng library fill cells as guard bands above and below"
puts "leafrow: [expr {[llength $ulvls_order] / 3}] leaf cells in double row at y [expr {$ry / double($dbu)}] um, x [expr {($x) / double($dbu)}] um end"
tapcell -distance 14 -tapcell_master $::env(TAP_CELL_NAME)
