# Shared Magic Tcl for drawing sky130_ulvls leaf cells: frame (rails, wells,
# VDDL strap, boundary, LEF properties) and small drawing helpers.
# Every cell script sources this, then draws its devices, then calls ulvls::finish.

set ::ULVLS_ROOT [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $::ULVLS_ROOT tech tech.tcl]

namespace eval ulvls {
    variable port_index 0
    variable width 0
    namespace export rect cut pin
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

# Start a new cell of width w (um; multiple of the site width).
#   nwell_x : list of {x0 x1} spans of the VDDH nwell band (default: full width + overhang)
#   wells   : 1 = label VPB/VNB ports on the wells (cells with devices or floating wells)
proc ulvls::begin {name w {nwell_x {}} {wells 1}} {
    variable port_index 0
    variable ports
    variable width $w
    array unset ports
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

    # wells
    if {$nwell_x eq {}} { set nwell_x [list [list -$::NW_EXT [expr {$w + $::NW_EXT}]]] }
    foreach span $nwell_x {
        rect nwell [lindex $span 0] $::NW_Y0 [lindex $span 1] $::NW_Y1
    }
    rect pwell 0 0 $w [expr {$::NW_Y0 - 0.0}]
    rect pwell 0 $::NW_Y1 $w $H
    # rails: li1 + met1, VGND bottom and top, VPWR middle
    foreach {net y} [list VGND 0 VPWR $::ROW_H VGND $H] {
        rect li1 0 [expr {$y - $::LIRAIL_HW}] $w [expr {$y + $::LIRAIL_HW}]
        rect met1 0 [expr {$y - $::RAIL_HW}] $w [expr {$y + $::RAIL_HW}]
        rail_mcons $w $y
    }
    # implants to the cell edge, as the kit's cells, so abutment leaves no slivers
    set nb [lmap v $::NSDM_BOT {expr {round($v / 0.005)}}]
    set pm [lmap v $::PSDM_MID {expr {round($v / 0.005)}}]
    set nt [lmap v $::NSDM_TOP {expr {round($v / 0.005)}}]
    property MASKHINTS_NSDM "0 [lindex $nb 0] $iw [lindex $nb 1] 0 [lindex $nt 0] $iw [lindex $nt 1]"
    property MASKHINTS_PSDM "0 [lindex $pm 0] $iw [lindex $pm 1]"
    # VDDL strap on met2
    rect met2 0 $::VDDL_Y0 $w $::VDDL_Y1
}

# Ports of the frame. Called after devices are drawn so signal ports get the low indices.
proc ulvls::frame_ports {{wells 1}} {
    variable width
    set w $width
    set H $::CELL_H
    pin VDDL met2 0 $::VDDL_Y0 $w $::VDDL_Y1 inout power
    pin VPWR met1 0 [expr {$::ROW_H - $::RAIL_HW}] $w [expr {$::ROW_H + $::RAIL_HW}] inout power
    pin VGND met1 0 -$::RAIL_HW $w $::RAIL_HW inout ground
    pin VGND met1 0 [expr {$H - $::RAIL_HW}] $w [expr {$H + $::RAIL_HW}] inout ground
    if {$wells} {
        pin VPB nwell 0 [expr {$::ROW_H - 0.1}] 0.2 [expr {$::ROW_H + 0.1}] inout power
        pin VNB pwell 0 0.3 0.2 0.5 inout ground
        pin VNB pwell 0 4.9 0.2 5.1 inout ground
    }
}

# Save the cell (and any generated device subcells) and write GDS, into build dir.
proc ulvls::finish {name outdir} {
    select top cell
    file mkdir $outdir
    cd $outdir
    writeall force
    gds write $name.gds
}
