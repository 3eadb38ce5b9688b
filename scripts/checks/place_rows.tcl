# OpenROAD placement check of the site convention: many copies of every leaf
# cell (double height, SITE sky130_ulvls_dbl) mixed with kit inv_1 from random
# start points; after detailed placement, check_placement must pass and every
# leaf cell must sit on a double row whose bottom rail is VGND (even unithd row).
# env: ULVLS_LEF (library LEF), ULVLS_CELLS (leaf cells), ULVLS_TMP (scratch dir), PDK_ROOT
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_lef $::env(ULVLS_LEF)
set cells $::env(ULVLS_CELLS)
# a netlist of 8 copies of each master, unconnected (placement only)
set v [file join $::env(ULVLS_TMP) place_rows.v]
set fh [open $v w]
puts $fh "module top ();"
set n 0
foreach c [concat $cells [lrepeat 4 sky130_fd_sc_hd__inv_1]] {
    for {set k 0} {$k < 8} {incr k} { puts $fh "  $c u[incr n] ();" }
}
puts $fh "endmodule"
close $fh
read_verilog $v
link_design top
initialize_floorplan -die_area {0 0 60 60} -core_area {5 5 55 55} -site unithd -additional_sites sky130_ulvls_dbl
set block [ord::get_db_block]
expr {srand(7)}
foreach i [$block getInsts] {
    $i setLocation [expr {5000 + int(rand() * 45000)}] [expr {5000 + int(rand() * 45000)}]
    $i setPlacementStatus PLACED
}
detailed_placement
if {[catch {check_placement -verbose} e]} { puts "PLACE FAIL check_placement: $e"; exit 1 }
set core_y [[$block getCoreArea] yMin]
set bad 0
foreach i [$block getInsts] {
    set m [$i getMaster]
    if {![string match sky130_ulvls__* [$m getName]]} continue
    set row [expr {([lindex [$i getLocation] 1] - $core_y) / 2720}]
    if {$row % 2 != 0} {
        puts "PLACE FAIL [$i getName] ([$m getName]) on odd row $row: bottom rail would be VPWR"
        incr bad
    }
}
puts "PLACE [expr {$n}] instances placed, check_placement ok, $bad leaf cells on odd rows"
exit [expr {$bad ? 1 : 0}]
