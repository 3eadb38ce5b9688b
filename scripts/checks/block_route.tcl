# Sign-off of the routed ulvls_demo block (OpenROAD on 6_final.odb):
#  - detailed router: 0 violations at the end of 5_2_route and in 5_route_drc.rpt
#  - 0 antenna violations (check_antennas on the final database)
#  - check_placement passes, no unplaced instance
#  - every library leaf cell on a double row whose bottom rail is VGND (even
#    unithd row), in that row's orientation; every leaf cell of the library placed
#  - VDD, VSS, VDDL: every shape connected (check_power_grid); VDDL has no met1
#    shape (never a row rail), no kit-cell pin, a via2 onto every leaf strap, and
#    (with the bank) a via from the grid onto the macro's VDDL pin
# env: BLK_RES (results dir), BLK_LOGS (logs dir), BLK_BANK (1 = bank32 expected)
set res $::env(BLK_RES)
set logs $::env(BLK_LOGS)
set fails 0
proc fail {msg} { puts "BLOCK FAIL $msg"; incr ::fails }
# a count against its limit in the spec (check block_route)
set root [file normalize [file join [file dirname [info script]] .. ..]]
proc gate {metric value} {
    if {[catch {exec python3 $::root/scripts/spec.py gate block_route $metric $value} out]} { fail $out } else { puts $out }
}

read_db $res/6_final.odb
set blk [ord::get_db_block]
set dbu [$blk getDefUnits]

# ---- router
set f [open $logs/5_2_route.log]; set log [read $f]; close $f
set nv [regexp -all -inline {Number of violations = (\d+)} $log]
if {![llength $nv]} { fail "no 'Number of violations' in 5_2_route.log" } else {
    set drc [lindex $nv end]
    puts "BLOCK router violations (final iteration): $drc"
    gate router_violations $drc
}
set rt "?"
if {[regexp {Elapsed time: ([0-9:.]+)} $log -> rt]} { puts "BLOCK router elapsed $rt (5_2_route, NUM_CORES=2)" }
set rpt $res/../../../../reports/sky130hd/ulvls_demo/base/5_route_drc.rpt
if {[file exists $rpt]} {
    set f [open $rpt]; set n [regexp -all {violation type} [read $f]]; close $f
    puts "BLOCK 5_route_drc.rpt items: $n"
    gate route_drc_items $n
}

# ---- antennas
set ant [check_antennas]
puts "BLOCK antenna violations: $ant"
gate antenna_violations $ant

# ---- placement
if {[catch {check_placement -verbose} e]} { fail "check_placement: $e" } else { puts "BLOCK check_placement ok" }
set core [$blk getCoreArea]
set unpl 0
foreach i [$blk getInsts] { if {![$i isPlaced]} { incr unpl; puts "unplaced [$i getName]" } }
puts "BLOCK unplaced instances: $unpl of [llength [$blk getInsts]]"
gate unplaced $unpl

set dblrows {}
foreach r [$blk getRows] {
    if {[[$r getSite] getName] eq "sky130_ulvls_dbl"} { lappend dblrows $r }
}
set leaf_masters {tap_1 tie_1 fill_1 fill_2 fill_4 lsbuf_wcm_1 lsbuf_rwcm_1 lsbuf_rwcm_iso_1}
set seen [dict create]
set leaves {}
foreach i [$blk getInsts] {
    set m [$i getMaster]; set mn [$m getName]
    if {![string match sky130_ulvls__* $mn] || [$m isBlock]} continue
    lappend leaves $i
    dict incr seen [string range $mn 14 end]
    lassign [$i getLocation] x y
    set k [expr {($y - [$core yMin]) / 2720.0}]
    set ok 0
    foreach r $dblrows {
        set rb [$r getBBox]
        if {[lindex [$r getOrigin] 1] == $y && $x >= [$rb xMin] && $x + [$m getWidth] <= [$rb xMax] && [$r getOrient] eq [$i getOrient]} { set ok 1 }
    }
    if {!$ok} { fail "[$i getName] ($mn) not on a double row in its orientation" }
    if {$k != int($k) || int($k) % 2} { fail "[$i getName] ($mn) on unithd row $k: bottom rail not VGND" }
}
foreach c $leaf_masters {
    if {![dict exists $seen $c]} { fail "no instance of sky130_ulvls__$c" }
}
puts "BLOCK leaf cells placed: $seen (all on even double rows: [expr {$fails ? "see failures" : "yes"}])"

# ---- supplies
foreach n {VDD VSS VDDL} {
    if {[catch {check_power_grid -net $n} e]} { fail "check_power_grid $n: $e" } else { puts "BLOCK power grid $n: all shapes connected" }
}
set vddl [$blk findNet VDDL]
if {$vddl eq "NULL" || ![$vddl isSpecial]} { fail "no special net VDDL" }
if {[llength [$vddl getBTerms]] == 0} { fail "VDDL has no top-level pin" }
foreach it [$vddl getITerms] {
    set mn [[$it getInst] getMaster]
    if {![string match sky130_ulvls__* [$mn getName]] || [[$it getMTerm] getName] ne "VDDL"} {
        fail "VDDL reaches [[$it getInst] getName]/[[$it getMTerm] getName] ([$mn getName])"
    }
}
set via2 {}; set m4via {}; set met1 0
foreach sw [$vddl getSWires] {
    foreach s [$sw getWires] {
        if {[$s isVia]} {
            set v [$s getTechVia]; if {$v eq "NULL"} { set v [$s getBlockVia] }
            set bot [[$v getBottomLayer] getName]
            if {$bot eq "met1" || [[$v getTopLayer] getName] eq "met1"} { incr met1 }
            if {$bot eq "met2"} { lappend via2 [$s getViaXY] }
            if {$bot eq "met4"} { lappend m4via [list [$s xMin] [$s yMin] [$s xMax] [$s yMax]] }
        } elseif {[[$s getTechLayer] getName] eq "met1"} { incr met1 }
    }
}
foreach w [$vddl getWire] { if {$w ne "NULL"} { fail "VDDL has signal routing" } }
if {$met1} { fail "VDDL has $met1 met1 shapes (row rail)" } else { puts "BLOCK VDDL: no met1 shape" }
foreach i $leaves {
    set it [$i findITerm VDDL]
    if {$it eq "NULL"} continue
    if {[$it getNet] ne $vddl} { fail "[$i getName]/VDDL not on net VDDL"; continue }
    set bb [$i getBBox]; set hit 0
    foreach xy $via2 {
        lassign $xy vx vy
        if {$vx > [$bb xMin] && $vx < [$bb xMax] && $vy > [$bb yMin] && $vy < [$bb yMax]} { set hit 1 }
    }
    if {!$hit} { fail "no VDDL via2 on the strap of [$i getName]" }
}
puts "BLOCK VDDL via2 onto leaf straps: [llength $via2] vias, [llength $leaves] leaf cells"
set nbank 0
foreach i [$blk getInsts] {
    if {![[$i getMaster] isBlock]} continue
    incr nbank
    set it [$i findITerm VDDL]
    if {$it eq "NULL" || [$it getNet] ne $vddl} { fail "[$i getName]/VDDL not on net VDDL"; continue }
    set hit 0
    foreach mp [[$it getMTerm] getMPins] {
        foreach g [$mp getGeometry] {
            # R0 only (macro_place.tcl); a pin box moved to the instance origin
            lassign [$i getLocation] ox oy
            set gx0 [expr {$ox + [$g xMin]}]; set gx1 [expr {$ox + [$g xMax]}]
            set gy0 [expr {$oy + [$g yMin]}]; set gy1 [expr {$oy + [$g yMax]}]
            foreach b $m4via {
                lassign $b a c d e
                if {$a < $gx1 && $d > $gx0 && $c < $gy1 && $e > $gy0} { incr hit }
            }
        }
    }
    puts "BLOCK [$i getName] VDDL pin: $hit grid vias (met4-met5)"
    if {!$hit} { fail "no grid via onto [$i getName]/VDDL" }
    if {[$i getOrient] ne "R0"} { fail "[$i getName] not R0 (check assumes R0)" }
}
if {$::env(BLK_BANK) == 1 && $nbank != 1} { fail "expected the bank32 macro, found $nbank blocks" }
puts "BLOCK route/placement/supply checks: $fails failures"
exit [expr {$fails ? 1 : 0}]
