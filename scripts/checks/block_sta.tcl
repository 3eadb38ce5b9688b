# OpenSTA on the routed ulvls_demo block at both library corners (routed
# netlist + SPEF from the final database). Prints, per corner, the A->X delay
# of every level shifter on its worst path (leaf shifters and each bank32 bit)
# and the worst path of the block; fails if a corner has negative setup slack
# or no shifter arc is timed.
# Kit hd Liberty per corner: tt_025C_1v80 with our tt_025C_1v80_lv0v30;
# ss_100C_1v60 with our ss_025C_1v60_lv0v27 (the kit ships no ss 25 C hd
# Liberty: its ss at 100 C is the slower, pessimistic choice for the kit cells).
# env: PDK_ROOT, BLK_RES, BLK_LIB_TT, BLK_LIB_SS (space-separated), BLK_OUT
if {![info exists ::env(PDK_ROOT)]} { puts "PDK_ROOT is not set"; exit 2 }
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set res $::env(BLK_RES)
file mkdir $::env(BLK_OUT)
set corners {tt ss}
set kitlib(tt) $kit/sky130_fd_sc_hd__tt_025C_1v80.lib
set kitlib(ss) $kit/sky130_fd_sc_hd__ss_100C_1v60.lib
set ourlib(tt) $::env(BLK_LIB_TT)
set ourlib(ss) $::env(BLK_LIB_SS)
foreach c $corners {
    foreach l $ourlib($c) { if {![file exists $l]} { puts "BLOCK FAIL missing Liberty $l"; exit 1 } }
}
define_corners {*}$corners
foreach c $corners {
    read_liberty -corner $c $kitlib($c)
    foreach l $ourlib($c) { read_liberty -corner $c $l }
}
read_verilog $res/6_final.v
link_design ulvls_demo
read_sdc $res/6_final.sdc
foreach c $corners { read_spef -corner $c $res/6_final.spef }
set fails 0
# shifter instances: library cells with a data pin A and an output X
set shifters {}
foreach i [get_cells *] {
    set ln [get_full_name [get_lib_cells -of_objects $i]]
    if {[string match *sky130_ulvls__lsbuf* $ln] || [string match *sky130_ulvls__bank* $ln]} { lappend shifters $i }
}
if {![llength $shifters]} { puts "BLOCK FAIL no shifter instance in the netlist"; exit 1 }
foreach c $corners {
    set worst_ax 0.0; set worst_ax_at ""; set n 0; set wb 0.0; set wb_at ""
    foreach i $shifters {
        set iname [get_full_name $i]
        foreach xp [get_pins $iname/X*] {
            set xpn [get_full_name $xp]
            set ap [string map {/X /A} $xpn]
            set pe [find_timing_paths -through [get_pins $xpn] -corner $c -path_delay max]
            if {![llength $pe]} { puts "BLOCK FAIL $c: no path through $xpn"; incr fails; continue }
            set ta ""; set tx ""
            foreach pt [get_property [lindex $pe 0] points] {
                set pn [get_full_name [get_property $pt pin]]
                if {$pn eq $ap} { set ta [get_property $pt arrival] }
                if {$pn eq $xpn} { set tx [get_property $pt arrival] }
            }
            if {$ta eq "" || $tx eq ""} { puts "BLOCK FAIL $c: path through $xpn does not pass $ap"; incr fails; continue }
            set d [expr {$tx - $ta}]
            incr n
            if {[string match u_* $iname] && ![string match *bank* $iname]} { puts [format "BLOCK %s A->X %-14s %10.3f ns" $c $iname $d] }
            if {$d > $worst_ax} { set worst_ax $d; set worst_ax_at $xpn }
            if {[string match *bank* $iname] && $d > $wb} { set wb $d; set wb_at $xpn }
        }
    }
    if {$wb_at ne ""} { puts [format "BLOCK %s bank32 worst A->X %.3f ns at %s" $c $wb $wb_at] }
    puts [format "BLOCK %s worst A->X %.3f ns at %s (%d shifter arcs timed)" $c $worst_ax $worst_ax_at $n]
    set wpe [find_timing_paths -corner $c -path_delay max]
    set ws [get_property [lindex $wpe 0] slack]
    puts [format "BLOCK %s worst path: %s -> %s, slack %.3f ns" $c \
        [get_full_name [get_property [lindex $wpe 0] startpoint]] [get_full_name [get_property [lindex $wpe 0] endpoint]] $ws]
    report_checks -corner $c -path_delay max -fields {slew cap input_pins} -digits 3 > $::env(BLK_OUT)/worst_$c.rpt
    report_checks -corner $c -path_delay max -format end -group_path_count 1000 > $::env(BLK_OUT)/ends_$c.rpt
    if {$ws < 0} { puts "BLOCK FAIL $c: setup slack $ws ns"; incr fails }
}
puts "BLOCK STA: $fails failures"
exit [expr {$fails ? 1 : 0}]
