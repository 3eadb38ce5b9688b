# Shared Magic Tcl for drawing sky130_ulvls leaf cells: frame (rails, wells,
# VDDL strap, boundary, LEF properties) and small drawing helpers.
# Every cell script sources this, then draws its devices, then calls ulvls::finish.

set ::ULVLS_ROOT [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $::ULVLS_ROOT tech tech.tcl]

namespace eval ulvls {
    variable port_index 0
    variable width 0
    namespace export rect cut pin fet polycon via_li_m1 via_m1_m2 route to_rail col gate gx
}

# Paint a rectangle (um).
proc ulvls::rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Label a rectangle as a port. Same name twice -> same port index (one LEF PIN, several PORTs).
proc ulvls::pin {name layer x0 y0 x1 y1 class use} {
    variable port_index
    variable ports
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    if {[info exists ports($name)]} {
        port make $ports($name)
    } else {
        incr port_index
        set ports($name) $port_index
        port make $port_index
    }
    port class $class
    port use $use
}

# A contact cut of size c centred at (x,y).
proc ulvls::cut {layer x y {c 0.17}} {
    set h [expr {$c / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Row of mcons along a rail at height y, one per site, so li1 and met1 rails are one net.
proc ulvls::rail_mcons {w y} {
    for {set x $::SITE_W} {$x <= $w + 1e-6} {set x [expr {$x + $::SITE_W}]} {
        cut mcon [expr {$x - $::SITE_W / 2.0}] $y
    }
}

# Start a new cell of width w (um; multiple of the site width). Options:
#   -nwell {{x0 x1} ...} : x spans of the VDDH nwell band (default: full width + overhang)
#   -lirails 1|0|vgnd    : li1 rails under the met1 rails (default 1); vgnd: only
#                          under the two VGND rails, which neighbours above and
#                          below share (their li rails and mcons then merge). Shifters drop
#                          them so li1 can cross under the VPWR rail; their sources
#                          reach the met1 rails through their own mcons.
proc ulvls::begin {name w args} {
    variable port_index 0
    variable ports
    variable width $w
    variable nwell_spans
    array unset ports
    set opt [dict merge [dict create -nwell {} -lirails 1] $args]
    set n [expr {$w / $::SITE_W}]
    if {abs($n - round($n)) > 1e-6} {
        error "cell $name: width $w is not a multiple of the site width $::SITE_W"
    }
    load $name -silent
    select top cell
    erase *
    snap internal
    set H $::CELL_H
    set ih [expr {round($H / 0.005)}]
    set iw [expr {round($w / 0.005)}]
    property FIXED_BBOX "0 0 $iw $ih"
    property LEFclass CORE
    property LEFsite $::SITE
    property LEFsymmetry "X Y"

    # wells: pwell everywhere, the VDDH nwell band over it
    set nwell_x [dict get $opt -nwell]
    if {$nwell_x eq {}} { set nwell_x [list [list -$::NW_EXT [expr {$w + $::NW_EXT}]]] }
    set nwell_spans $nwell_x
    rect pwell 0 0 $w $H
    foreach span $nwell_x {
        rect nwell [lindex $span 0] $::NW_Y0 [lindex $span 1] $::NW_Y1
    }
    # rails: met1 (+ li1), VGND bottom and top, VPWR middle
    foreach {net y} [list VGND 0 VPWR $::ROW_H VGND $H] {
        rect met1 0 [expr {$y - $::RAIL_HW}] $w [expr {$y + $::RAIL_HW}]
        set lr [dict get $opt -lirails]
        if {$lr eq "vgnd" ? $net eq "VGND" : $lr} {
            rect li1 0 [expr {$y - $::LIRAIL_HW}] $w [expr {$y + $::LIRAIL_HW}]
            rail_mcons $w $y
        }
    }
    # implants to the cell edge, as the kit's cells, so abutment leaves no slivers;
    # p+ only over the VDDH nwell spans (clipped to the cell)
    set nb [lmap v $::NSDM_BOT {expr {round($v / 0.005)}}]
    set pm [lmap v $::PSDM_MID {expr {round($v / 0.005)}}]
    set nt [lmap v $::NSDM_TOP {expr {round($v / 0.005)}}]
    variable hints
    set hints [dict create NSDM "0 [lindex $nb 0] $iw [lindex $nb 1] 0 [lindex $nt 0] $iw [lindex $nt 1]"]
    set ps {}
    foreach span $nwell_x {
        set x0 [expr {max(0, round([lindex $span 0] / 0.005))}]
        set x1 [expr {min($iw, round([lindex $span 1] / 0.005))}]
        lappend ps $x0 [lindex $pm 0] $x1 [lindex $pm 1]
    }
    dict set hints PSDM $ps
    # VDDL strap on met2
    rect met2 0 $::VDDL_Y0 $w $::VDDL_Y1
}

# Implant hints (MASKHINTS_<layer>, internal units) of the cell being drawn
# live in the dict ulvls::hints; a cell script changes them with
# "dict set ulvls::hints PSDM {...}". ulvls::finish writes them into the .mag.

# Ports of the frame. Called after devices are drawn so signal ports get the low indices.
proc ulvls::frame_ports {{wells 1}} {
    variable width
    set w $width
    set H $::CELL_H
    pin VDDL met2 0 $::VDDL_Y0 $w $::VDDL_Y1 inout power
    pin VPWR met1 0 [expr {$::ROW_H - $::RAIL_HW}] $w [expr {$::ROW_H + $::RAIL_HW}] inout power
    pin VGND met1 0 -$::RAIL_HW $w $::RAIL_HW inout ground
    pin VGND met1 0 [expr {$H - $::RAIL_HW}] $w [expr {$H + $::RAIL_HW}] inout ground
    variable nwell_spans
    if {$wells} {
        # labels inside the (first) VDDH nwell span and on the pwell at the left edge
        set x0 [expr {max(0.0, [lindex $nwell_spans 0 0])}]
        pin VPB nwell $x0 [expr {$::ROW_H - 0.1}] [expr {$x0 + 0.2}] [expr {$::ROW_H + 0.1}] inout power
        pin VNB pwell 0 0.3 0.2 0.5 inout ground
        pin VNB pwell 0 4.9 0.2 5.1 inout ground
    }
}

# Save the cell (and any generated device subcells) and write GDS, into build dir.
# The implant hints go into the saved .mag as text and the cell is read back
# before the GDS is written: in Magic 8.3.629 "property MASKHINTS_* <value>"
# reads uninitialised memory (valgrind: CmdDoProperty, dbWritePropFunc) and
# saves the hint without its values, while hints read from a .mag are kept as
# plain strings that save and stream out cleanly.
proc ulvls::finish {name outdir} {
    select top cell
    file mkdir $outdir
    cd $outdir
    writeall force
    variable hints
    set fh [open $name.mag r]; set txt [read $fh]; close $fh
    regsub -all -line {^string MASKHINTS_\S+.*\n} $txt "" txt
    set lines ""
    foreach k [lsort [dict keys $hints]] { append lines "string MASKHINTS_$k [dict get $hints $k]\n" }
    if {![regexp {<< properties >>\n} $txt]} { regsub {<< end >>} $txt "<< properties >>\n<< end >>" txt }
    regsub {<< end >>} $txt "${lines}<< end >>" txt
    set fh [open $name.mag w]; puts -nonewline $fh $txt; close $fh
    flush $name
    load $name
    select top cell
    gds write $name.gds
}

# A MOSFET with vertical poly gates over a horizontal diffusion strip.
#   type : nfet nfetlvt pfet pfethvt pfetlvt
#   x    : left edge of the diffusion; y: bottom of the diffusion
#   w, l : channel width (vertical) and length (horizontal) per finger; nf fingers
#   sd   : list of nf+1 flags, 1 = contact column on that source/drain (0 = a
#          series node shared by two stacked gates, no contact: pitch shrinks)
# Each contacted column gets licons and an li1 stripe over them. Poly runs
# 0.13 past the diffusion; callers extend it to their poly contacts.
# Returns a list: {x of sd0} {x0 x1 of gate0} {x of sd1} ... (um).
proc ulvls::fet {type x y w l nf {sd {}}} {
    if {$sd eq {}} { set sd [lrepeat [expr {$nf + 1}] 1] }
    if {[llength $sd] != $nf + 1} { error "fet: sd needs [expr {$nf + 1}] flags" }
    switch -glob $type {
        nfet* { set diff ndiff; set dc ndiffc }
        pfet* { set diff pdiff; set dc pdiffc }
        default { error "fet: unknown type $type" }
    }
    set c   $::LICON
    set ce  0.06                ;# diff enclosure of licon at the strip ends (licon.5c)
    set cg  0.055               ;# licon to gate spacing (licon.11)
    set gg  0.25                ;# gate to gate over an uncontacted shared node (diff.? / poly.2 0.21)
    set out {}
    set cx  [expr {$x + $ce + $c / 2.0}]
    if {![lindex $sd 0]} { set cx [expr {$x + 0.25 - $cg - $c / 2.0}] }
    for {set i 0} {$i <= $nf} {incr i} {
        lappend out $cx
        if {$i == $nf} break
        set contacted [lindex $sd $i]
        set g0 [expr {$cx + ($contacted ? $c / 2.0 + $cg : ($i == 0 ? $c / 2.0 + $cg : $gg / 2.0))}]
        set g1 [expr {$g0 + $l}]
        lappend out [list $g0 $g1]
        set nxt [lindex $sd [expr {$i + 1}]]
        set cx [expr {$g1 + ($nxt ? $cg + $c / 2.0 : $gg / 2.0)}]
    }
    if {[lindex $sd end]} {
        set xe [expr {[lindex $out end] + $c / 2.0 + $ce}]
    } else {
        set xe [expr {[lindex $out end-1 1] + 0.25}]   ;# diff past the last gate (poly.7)
    }
    rect $diff $x $y $xe [expr {$y + $w}]
    for {set i 0} {$i < $nf} {incr i} {
        lassign [lindex $out [expr {2 * $i + 1}]] g0 g1
        rect poly $g0 [expr {$y - 0.13}] $g1 [expr {$y + $w + 0.13}]
        rect $type $g0 $y $g1 [expr {$y + $w}]
    }
    # contacts: as many as fit at 0.34 pitch, centred on the strip
    set ys [contact_ys $y $w]
    for {set i 0} {$i <= $nf} {incr i} {
        if {![lindex $sd $i]} continue
        set cx [lindex $out [expr {2 * $i}]]
        foreach yc $ys { cut $dc $cx $yc }
        rect li1 [expr {$cx - 0.085}] [expr {[lindex $ys 0] - 0.165}] [expr {$cx + 0.085}] [expr {[lindex $ys end] + 0.165}]
    }
    return $out
}

# y of the contacts ulvls::fet puts on an S/D column of a strip (bottom y, width w).
proc ulvls::contact_ys {y w} {
    set n [expr {max(1, int(floor(($w - 0.08 - $::LICON) / 0.34)) + 1)}]
    set y0 [expr {$y + $w / 2.0 - ($n - 1) * 0.17}]
    set ys {}
    for {set k 0} {$k < $n} {incr k} { lappend ys [expr {$y0 + 0.34 * $k}] }
    return $ys
}

# Take the top contact off S/D column i of a device drawn by ulvls::fet (strip
# bottom y, width w, diffusion type diff) and end its li stripe over the next
# one: li can then pass above that column.
proc ulvls::drop_top_contact {dev i y w diff} {
    set ys [contact_ys $y $w]
    if {[llength $ys] < 2} { error "drop_top_contact: the column has one contact only" }
    set x [col $dev $i]
    set yt [lindex $ys end]
    box [expr {$x - 0.085}]um [expr {$yt - 0.085}]um [expr {$x + 0.085}]um [expr {$yt + 0.085}]um
    erase ${diff}c
    paint $diff
    box [expr {$x - 0.085}]um [expr {[lindex $ys end-1] + 0.165}]um [expr {$x + 0.085}]um [expr {$yt + 0.165}]um
    erase li1
}

# Poly contact at (x,y) with its poly pad and an li1 pad (li over licon 0.08
# along dir: h = horizontal, v = vertical). The poly pad encloses the licon by
# 0.05 all round and 0.08 along pdir (licon.8/8a; default: along dir).
proc ulvls::polycon {x y {dir v} {pdir {}}} {
    if {$pdir eq {}} { set pdir $dir }
    set ex [expr {$pdir eq "h" ? 0.165 : 0.135}]
    set ey [expr {$pdir eq "h" ? 0.135 : 0.165}]
    rect poly [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    cut pc $x $y
    if {$dir eq "h"} {
        rect li1 [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect li1 [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# li1 -> met1 via (mcon) at (x,y) with a met1 pad.
proc ulvls::via_li_m1 {x y} {
    cut mcon $x $y
    rect met1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# met1 -> met2 via at (x,y) with pads on both layers. Magic's via1 contact is
# drawn at cut + enclosure (0.26 = via.1a 0.15 + 2 x via.4a 0.055); the pads add
# the one-direction enclosures (met1 0.085 via.5a, met2 0.085 via.5? / m2.5).
proc ulvls::via_m1_m2 {x y} {
    cut via $x $y 0.26
    rect met1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect met2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# A wire of given width along a path of points {x y x y ...} (Manhattan).
proc ulvls::route {layer width pts} {
    set h [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $pts 0 end-2] {x1 y1} [lrange $pts 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
                    [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    }
}

# li1 from (x, y) to the centre of a met1 rail at height yr, and the mcon there.
# On the VGND rails at the cell's top and bottom edge the mcon sits on the
# site pitch (x = 0.23 + 0.46 k, as the kit's rail mcons), reached by li along
# the rail: the cell above or below shares that rail, and an off-pitch mcon
# would clash with its mcons (mcon.2, li.3).
proc ulvls::to_rail {x y yr} {
    rect li1 [expr {$x - 0.085}] [expr {min($y, $yr - 0.085)}] [expr {$x + 0.085}] [expr {max($y, $yr + 0.085)}]
    set xm $x
    if {abs($yr) < 1e-6 || abs($yr - $::CELL_H) < 1e-6} {
        set h [expr {$::SITE_W / 2.0}]
        set xm [expr {$h + $::SITE_W * round(($x - $h) / $::SITE_W)}]
        rect li1 [expr {min($x, $xm) - 0.085}] [expr {$yr - 0.085}] [expr {max($x, $xm) + 0.085}] [expr {$yr + 0.085}]
    }
    cut mcon $xm $yr
}

# Name an internal net (not a port) so extracted netlists and benches can use
# the paper's node names: a label on layer at (x, y).
proc ulvls::netlabel {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Damaged copies for the checks that must reject them: a cell script asks
# "ulvls::mutant" and draws the named damage instead of the real connection.
# The mutant is built from the same source with ULVLS_MUTANT=<name>.
proc ulvls::mutant {} {
    if {[info exists ::env(ULVLS_MUTANT)]} { return $::env(ULVLS_MUTANT) }
    return ""
}

# Accessors for the list ulvls::fet returns: x of S/D column i, {x0 x1} of
# gate i, and the gate's centre.
proc ulvls::col {dev i} { lindex $dev [expr {2 * $i}] }
proc ulvls::gate {dev i} { lindex $dev [expr {2 * $i + 1}] }
proc ulvls::gx {dev i} { set g [ulvls::gate $dev $i]; expr {([lindex $g 0] + [lindex $g 1]) / 2.0} }

# The input stage every shifter shares (paper: input inverter MIN_P/MIN_N on
# VDDL driving INB to M2, A on M1): MIN_P's VDDL contact up to the met2 strap,
# MIN_N's source to the top VGND rail, one poly column carrying A from M1's gate
# through MIN_P to MIN_N, INB from the MIN sources down to M2's gate, and the A
# pad (poly contact + met1). yb: bottom of M1's and M2's diffusions (band A),
# yd: bottom of band D.
# Returns {ga xi xa}: M1's gate span, the INB column x, the A contact x.
proc ulvls::input_stage {m1 m2 minp minn yb yd} {
    cut mcon [col $minp 1] 3.48
    via_m1_m2 [col $minp 1] 3.48
    to_rail [col $minn 1] 4.8 $::CELL_H
    # poly painted between the gates only: over a gate it would reset the device type
    set ga [gate $m1 0]
    rect poly [lindex $ga 0] [expr {$yb + 1.0}] [lindex $ga 1] 3.20
    rect poly [lindex $ga 0] 3.62 [lindex $ga 1] $yd
    # INB: MIN_P and MIN_N sources (left column), down under the rail to M2's gate
    set xi [col $minp 0]
    rect li1 [expr {$xi - 0.085}] 2.315 [expr {$xi + 0.085}] [expr {$yd + 0.375}]
    set xg2 [gx $m2 0]
    # INB contact licon.14 (0.19) above M2's diffusion (W 1.26)
    set yc [expr {$yb + 1.26 + 0.19 + $::LICON / 2.0}]
    polycon $xg2 $yc v
    rect poly [lindex [gate $m2 0] 0] [expr {$yb + 1.26}] [lindex [gate $m2 0] 1] $yc
    rect li1 [expr {$xg2 - 0.085}] $yc [expr {$xg2 + 0.085}] 2.485
    rect li1 [expr {$xg2 - 0.085}] 2.315 [expr {$xi + 0.085}] 2.485
    # A pin: poly contact on the column, met1 pad
    set xa [expr {[lindex $ga 1] + 0.055}]
    polycon $xa 2.0 v
    rect poly [lindex $ga 0] 1.865 [expr {$xa + 0.135}] 2.135
    cut mcon $xa 2.0
    rect met1 [expr {$xa - 0.145}] 1.62 [expr {$xa + 0.145}] 2.30
    return [list $ga $xi $xa]
}

# drc(full) of the flattened top cell (Magic's hierarchical nwell.4 check does
# not follow a well into a neighbouring cell): prints "RULE <top> <n> <why>" per
# rule and "DRC <top> <count>", or "DRC <top> EMPTY" for a layout smaller than
# one site by one double row (a vacuous 0). Leaves the flattened cell loaded.
proc ulvls::drc_flat {top} {
    flatten -nolabels ${top}_flat
    load ${top}_flat
    select top cell
    lassign [box values] x0 y0 x1 y1
    if {$x1 - $x0 < 92 || $y1 - $y0 < 1088} {
        puts "DRC $top EMPTY (bbox $x0 $y0 $x1 $y1)"
        return
    }
    drc check
    drc catchup
    # count error boxes from listall (includes subcells; "drc list count" does not)
    set n 0
    foreach {msg boxes} [drc listall why] {
        set at [lmap v [lindex $boxes 0] {format %.3f [expr {$v * 0.005}]}]
        puts "RULE $top [llength $boxes] $msg (first at $at um)"
        incr n [llength $boxes]
    }
    puts "DRC $top $n"
}
