# The selections of block_sta.tcl, apart from OpenSTA so that
# scripts/checks/extremes.py can feed them unequal arcs in every order (tclsh).
# An arc is a list {pin libcell delay}.
namespace eval block_pick {}

# {pin delay} of the arc with the greatest delay among arcs (the first of equal
# ones), {} when there is none; any delay counts, also zero or negative.
proc block_pick::greatest {arcs} {
    set best {}
    foreach a $arcs {
        lassign $a pin cell d
        if {![llength $best] || $d > [lindex $best 1]} { set best [list $pin $d] }
    }
    return $best
}

# worst A->X of every shifter arc, and of the arcs of one library cell (the
# bank32 bits): a dict {all {pin delay} cell {pin delay}}.
proc block_pick::worst {arcs libcell} {
    set mine {}
    foreach a $arcs { if {[lindex $a 1] eq $libcell} { lappend mine $a } }
    return [dict create all [block_pick::greatest $arcs] cell [block_pick::greatest $mine]]
}
