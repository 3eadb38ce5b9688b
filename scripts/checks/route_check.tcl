# OpenROAD routes to every pin of the bank32 macro from outside: the macro is
# placed in a die with its A/X pins wired to top-level ports on the die edges,
# global + detailed routing (sky130hd tracks). Prints ROUTE lines; the verdict
# (every net routed, no DRC violation, through the spec gate) is taken by
# route_check.sh.
# env: FLOW_HOME, ULVLS_ROOT (repository), ULVLS_WORK
set p $env(FLOW_HOME)/platforms/sky130hd
set root $env(ULVLS_ROOT)
read_lef $p/lef/sky130_fd_sc_hd.tlef
read_lef $p/lef/sky130_fd_sc_hd_merged.lef
read_lef $root/lef/sky130_ulvls__bank32.lef
read_verilog $root/tests/cases/bank/bank32_route.v
link_design bank32_route
# die 80 x 200 um; macro origin on the met3 grid (y multiple of 0.68)
initialize_floorplan -die_area {0 0 80 200} -core_area {5 5 75 195} -site unithd
source $p/make_tracks.tcl
place_inst -name u -origin {36.8 12.24} -orient R0 -status FIRM
place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $env(ULVLS_WORK)/route_drc.rpt -verbose 1
set nets 0; set open 0
foreach n [[ord::get_db_block] getNets] {
    if {[$n getSigType] ne "SIGNAL"} continue
    incr nets
    if {[$n getWire] eq "NULL"} { incr open; puts "ROUTE unrouted [$n getName]" }
}
puts "ROUTE nets $nets unrouted $open"
