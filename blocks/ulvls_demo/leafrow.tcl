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
# No guard band of library fills around the segment: the shifters' VGND rails
# carry full li rails with mcons on the kit's site pitch, so kit cells may
# share those rails (checked by the drc stage's shifted abutment rows); a
# guard band cut the kit rows beside it into short pieces that tapcell left
# more than 15 um from a tap (Magic LU.3).
puts "leafrow: [expr {[llength $ulvls_order] / 3}] leaf cells in double row at y [expr {$ry / double($dbu)}] um, x [expr {($x) / double($dbu)}] um end"
tapcell -distance 14 -tapcell_master $::env(TAP_CELL_NAME)
