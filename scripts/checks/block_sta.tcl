# OpenSTA on the routed ulvls_demo block at every library corner of the spec
# (runs: block_sta), each with its kit hd Liberty (kit_liberty) and the SPEF of
# its parasitic corner (rc; build/block/rc/<rc>.spef, scripts/checks/block_rc.tcl).
# Prints, per corner, the A->X delay of every level shifter on its worst path
# (leaf shifters and each bank32 bit) and the worst path of the block; fails if
# a corner's setup slack or a design-rule violation count (max slew, cap,
# fanout over every corner) breaks the spec (check block_sta), or no shifter
# arc is timed. Records what it read for the spec check: $BLK_OUT/corners.txt (one
# line per corner: Liberty files and SPEF) and $BLK_OUT/in_use.sdc (the
# constraints and derates as OpenSTA holds them, write_sdc).
# env: PDK_ROOT, BLK_RES, BLK_RC (dir of <rc>.spef), BLK_LIBS (our Liberty files,
# % for the corner name), BLK_OUT
if {![info exists ::env(PDK_ROOT)]} { puts "PDK_ROOT is not set"; exit 2 }
set root [file normalize [file join [file dirname [info script]] .. ..]]
set spec [exec python3 $root/scripts/spec.py tcl]
proc gate {args} {
    if {[catch {exec python3 $::root/scripts/spec.py gate {*}$args} out]} { puts $out; return 0 }
    puts $out; return 1
}
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set res $::env(BLK_RES)
file mkdir $::env(BLK_OUT)
set corners [exec python3 $root/scripts/spec.py corners block_sta]
set rec [open $::env(BLK_OUT)/corners.txt w]
foreach c $corners {
    foreach cd [dict get $spec corners] { if {[dict get $cd name] eq $c} { set cdef $cd } }
    set kitlib($c) $kit/[dict get $cdef kit_liberty].lib
    set spef($c) $::env(BLK_RC)/[dict get $cdef rc].spef
    set ourlib($c) {}
    foreach p $::env(BLK_LIBS) { lappend ourlib($c) [string map [list % $c] $p] }
    foreach l [concat $kitlib($c) $ourlib($c) $spef($c)] {
        if {![file exists $l]} { puts "BLOCK FAIL $c: missing $l"; exit 1 }
    }
    puts $rec "corner $c rc [dict get $cdef rc] spef [file tail $spef($c)] kit [file tail $kitlib($c)] libs [join [lmap l $ourlib($c) {file tail $l}] ,]"
}
close $rec
define_corners {*}$corners
foreach c $corners {
    read_liberty -corner $c $kitlib($c)
    foreach l $ourlib($c) { read_liberty -corner $c $l }
}
read_verilog $res/6_final.v
link_design ulvls_demo
read_sdc $res/6_final.sdc
write_sdc $::env(BLK_OUT)/in_use.sdc
foreach c $corners { read_spef -corner $c $spef($c) }
set fails 0
# shifter instances: library cells with a data pin A and an output X
set shifters {}
foreach i [get_cells *] {
    set ln [get_full_name [get_lib_cells -of_objects $i]]
    if {[string match *sky130_ulvls__lsbuf* $ln] || [string match *sky130_ulvls__bank* $ln]} { lappend shifters $i }
}
if {![llength $shifters]} { puts "BLOCK FAIL no shifter instance in the netlist"; exit 1 }
source [file join [file dirname [info script]] block_pick.tcl]
foreach c $corners {
    set arcs {}
    foreach i $shifters {
        set iname [get_full_name $i]
        set lcell [lindex [split [get_full_name [get_lib_cells -of_objects $i]] /] end]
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
            lappend arcs [list $xpn $lcell $d]
            if {[string match u_* $iname] && ![string match *bank* $lcell]} { puts [format "BLOCK %s A->X %-14s %10.3f ns" $c $iname $d] }
        }
    }
    set w [block_pick::worst $arcs sky130_ulvls__bank32]
    if {[llength [dict get $w cell]]} {
        lassign [dict get $w cell] wb_at wb
        puts [format "BLOCK %s bank32 worst A->X %.3f ns at %s" $c $wb $wb_at]
    }
    lassign [dict get $w all] worst_ax_at worst_ax
    puts [format "BLOCK %s worst A->X %.3f ns at %s (%d shifter arcs timed)" $c $worst_ax $worst_ax_at [llength $arcs]]
    set wpe [find_timing_paths -corner $c -path_delay max]
    set ws [get_property [lindex $wpe 0] slack]
    puts [format "BLOCK %s worst path: %s -> %s, slack %.3f ns" $c \
        [get_full_name [get_property [lindex $wpe 0] startpoint]] [get_full_name [get_property [lindex $wpe 0] endpoint]] $ws]
    report_checks -corner $c -path_delay max -fields {slew cap input_pins} -digits 3 > $::env(BLK_OUT)/worst_$c.rpt
    report_checks -corner $c -path_delay max -format end -group_path_count 1000 > $::env(BLK_OUT)/ends_$c.rpt
    if {![gate block_sta setup_slack $ws --corner $c]} { puts "BLOCK FAIL $c: setup slack $ws ns"; incr fails }
}
# design rule checks over every corner (a gate on spec/unmet.yaml reports UNMET
# while it fails). Fanout is counted from the violator report: OpenSTA 26Q2's
# sta::max_fanout_violation_count crashes (signal 11) on this design.
report_check_types -max_slew -max_capacitance -violators > $::env(BLK_OUT)/drv.rpt
report_check_types -max_fanout -violators > $::env(BLK_OUT)/drv_fanout.rpt
set f [open $::env(BLK_OUT)/drv_fanout.rpt]; set nfo [regexp -all {\(VIOLATED\)} [read $f]]; close $f
foreach {metric n} [list max_slew_violations [sta::max_slew_violation_count] \
                         max_cap_violations [sta::max_capacitance_violation_count] max_fanout_violations $nfo] {
    puts "BLOCK $metric $n (every corner)"
    if {![gate block_sta $metric $n]} { incr fails }
}
puts "BLOCK STA: $fails failures"
exit [expr {$fails ? 1 : 0}]
