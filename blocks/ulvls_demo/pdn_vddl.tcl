# POST_PDN_TCL hook of ulvls_demo: VDDL from the pdngen stripes onto the
# leaf cells' met2 straps (see pdn.tcl).

# ---- VDDL onto the leaf cells' met2 straps (pdngen does not connect to the
# pins of CORE-class cells, so the via stacks are drawn here)
set blk [ord::get_db_block]
set tech [[ord::get_db] getTech]
set vddl [$blk findNet VDDL]
set sw [lindex [$vddl getSWires] 0]
if {$sw eq ""} { error "pdn: VDDL has no special wiring from pdngen" }
set m3 [$tech findLayer met3]
set via2 [$tech findVia M2M3_PR_R]
set via3 [$tech findVia M3M4_PR_R]
foreach r $::ulvls_dbl_rows {
    lassign $r name site x y orient dir n sp
    odb::dbRow_create $blk $name $site $x $y $orient $dir $n $sp
}
# leaf cells with a VDDL pin, grouped by row (y)
set rows [dict create]
foreach i [$blk getInsts] {
    set m [$i getMaster]
    if {![string match sky130_ulvls__* [$m getName]] || [$m isBlock]} continue
    set mt [$m findMTerm VDDL]
    if {$mt eq "NULL"} continue
    # leaf cells sit in rows as R0 or MX only: x keeps, y mirrors in MX
    set bb [$i getBBox]
    set o [$i getOrient]
    if {$o ne "R0" && $o ne "MX"} { error "pdn: leaf cell [$i getName] in orientation $o" }
    set nstrap 0
    foreach mp [$mt getMPins] {
        foreach g [$mp getGeometry] {
            if {[[$g getTechLayer] getName] ne "met2"} continue
            # the strap spans the cell; other met2 of the pin (via1 landings) does not
            if {[$g xMin] != 0 || [$g xMax] != [$m getWidth]} continue
            set xa [expr {[$bb xMin] + [$g xMin]}]; set xb [expr {[$bb xMin] + [$g xMax]}]
            if {$o eq "R0"} {
                set ya [expr {[$bb yMin] + [$g yMin]}]; set yb [expr {[$bb yMin] + [$g yMax]}]
            } else {
                set ya [expr {[$bb yMax] - [$g yMax]}]; set yb [expr {[$bb yMax] - [$g yMin]}]
            }
            dict lappend rows $ya [list $xa $ya $xb $yb [$i getName]]
            incr nstrap
        }
    }
    if {$nstrap != 1} { error "pdn: [$i getName] has $nstrap full-width VDDL met2 straps in its LEF, not 1" }
}
# VDDL met4 stripes
set m4s {}
foreach w [$sw getWires] {
    if {![$w isVia] && [[$w getTechLayer] getName] eq "met4"} { lappend m4s [list [$w xMin] [$w xMax]] }
}
set nvia 0
dict for {y straps} $rows {
    set straps [lsort -integer -index 0 $straps]
    set x0 [lindex $straps 0 0]; set x1 [lindex $straps end 2]
    set y0 [lindex $straps 0 1]; set y1 [lindex $straps 0 3]
    # the straps must abut into one line
    set xe $x0
    foreach s $straps {
        if {[lindex $s 0] != $xe} { error "pdn: VDDL strap gap before [lindex $s 4] at x [lindex $s 0]" }
        set xe [lindex $s 2]
    }
    set yc [expr {($y0 + $y1) / 2}]
    set hit {}
    foreach s $m4s {
        set xc [expr {([lindex $s 0] + [lindex $s 1]) / 2}]
        if {$xc - 400 >= $x0 && $xc + 400 <= $x1} { lappend hit $xc }
    }
    if {![llength $hit]} { error "pdn: no VDDL met4 stripe crosses the leaf row at y $y ($x0..$x1)" }
    odb::dbSBox_create $sw $m3 $x0 $y0 $x1 $y1 STRIPE
    foreach xc $hit { odb::dbSBox_create $sw $via3 $xc $yc STRIPE; incr nvia }
    # a via2 in the middle of every leaf cell
    foreach s $straps {
        set xc [expr {(([lindex $s 0] + [lindex $s 2]) / 2 / 5) * 5}]
        odb::dbSBox_create $sw $via2 $xc $yc STRIPE; incr nvia
    }
    puts "pdn: VDDL met3 bar [expr {$x0/1000.0}]..[expr {$x1/1000.0}] um at y [expr {$y0/1000.0}], [llength $straps] leaf straps, [llength $hit] met4 stripe(s)"
}

# keep the resizer from removing or resizing the library cells (the shifters
# have a buffer function in Liberty); set after global_connect, which skips
# do-not-touch instances
foreach i [$blk getInsts] {
    if {[string match sky130_ulvls__* [[$i getMaster] getName]]} { $i setDoNotTouch 1 }
}
