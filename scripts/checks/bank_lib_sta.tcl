# OpenSTA on the bank Liberty beside the leaf Liberty (tests/cases/bank/bank_sta.v).
# Prints ARC <from> <to> <arrival s>|none for bit-to-bit and cross-bit pairs of
# every bank and for the leaf, at one input slew and load (env, the Liberty's
# units: ns, pF). Verdict: bank_lib_check.py.
# env: ULVLS_LEAFLIB, ULVLS_BANKLIB, ULVLS_NET, ULVLS_SLEW, ULVLS_LOAD
read_liberty $env(ULVLS_LEAFLIB)
read_liberty $env(ULVLS_BANKLIB)
read_verilog $env(ULVLS_NET)
link_design bank_sta
set_input_transition $env(ULVLS_SLEW) [all_inputs]
set_load $env(ULVLS_LOAD) [all_outputs]
proc arc {from to} {
    set p [find_timing_paths -from [get_ports $from] -to [get_ports $to] -unconstrained]
    if {[llength $p] == 0} { puts "ARC $from $to none"; return }
    puts "ARC $from $to [[lindex $p 0] data_arrival_time]"
}
arc c z
for {set i 0} {$i < 32} {incr i} { arc a\[$i\] x\[$i\] }
for {set i 0} {$i < 8} {incr i} { arc b\[$i\] y\[$i\] }
for {set i 0} {$i < 8} {incr i} { arc d\[$i\] w\[$i\] }
foreach {i j} {0 1 5 6 31 0 16 15} { arc a\[$i\] x\[$j\] }
foreach {i j} {0 1 7 0} { arc b\[$i\] y\[$j\] }
foreach {i j} {0 1 7 0} { arc d\[$i\] w\[$j\] }
