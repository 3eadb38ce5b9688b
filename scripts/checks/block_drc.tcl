# Magic drc(full) on the merged final GDS of a routed block, flattened (Magic's
# hierarchical nwell.4 check does not follow a well into a neighbouring tap).
# Prints RULE <n> <message> and DRC <top> <count>.
# env: BLK_GDS, BLK_TOP
gds readonly true
gds read $env(BLK_GDS)
load $env(BLK_TOP)
flatten -nolabels $env(BLK_TOP)_flat
load $env(BLK_TOP)_flat
select top cell
drc style drc(full)
drc check
drc catchup
set n 0
foreach {msg boxes} [drc listall why] {
    set at [lmap v [lindex $boxes 0] {format %.3f $v}]
    puts "RULE [llength $boxes] $msg (first at $at, Magic internal units)"
    incr n [llength $boxes]
}
puts "DRC $env(BLK_TOP) $n"
quit -noprompt
