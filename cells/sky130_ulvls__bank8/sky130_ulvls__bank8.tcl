# sky130_ulvls__bank8: 8 up-shifters in a column of 8 double-height rows.
# Each row = shifter | tap_1 (the tap on the right joins the shifter's VDDH
# nwell, which ends at the cell's right edge). Rows are stacked R0 (VGND rail
# shared between rows).
#   A[i]  : met3 pin on the left edge, row i, on sky130hd met3 track y = 1.70 + 5.44 i
#   X[i]  : met3 pin on the right edge, same track
#   VGND, VPWR, VDDL (+ SLEEP for iso): met4 stripes over the full height,
#   stacked down to the met1 rails / met2 VDDL straps of every row.
# Parameters (env):
#   ULVLS_OUT          output dir (build/<name>)
#   ULVLS_BANK_SHIFTER rwcm (default) | iso
# usage: ULVLS_OUT=<dir> scripts/magic/run.sh <this file> <log>
source [file join [file dirname [info script]] .. .. scripts magic ulvls.tcl]
source [file join [file dirname [info script]] .. .. scripts magic place.tcl]

# Mode (env ULVLS_BANK_MODE):
#   gds (default): leaves read-only from their GDS (their .mag files lose the
#                  MASKHINTS implant extensions; the GDS is what is taped out),
#                  the tile written as GDS into ULVLS_OUT.
#   drc          : leaves from their .mag (Magic's own database, as the leaf DRC
#                  stage checks them), the tile flattened and checked with
#                  drc(full); prints RULE/DRC lines, writes nothing.
namespace eval bank {}
proc bank::mode {} {
    if {[info exists ::env(ULVLS_BANK_MODE)] && $::env(ULVLS_BANK_MODE) ne ""} { return $::env(ULVLS_BANK_MODE) }
    return gds
}
proc bank::leaf {build c} {
    if {[bank::mode] eq "drc"} {
        set f [file join $build $c $c.mag]
        if {![file exists $f]} { error "leaf $c not built: no $f (make cells first)" }
        addpath [file join $build $c]
        load $c
    } else {
        set f [file join $build $c $c.gds]
        if {![file exists $f]} { error "leaf $c not built: no $f (make cells first)" }
        gds readonly true
        gds read $f
    }
}
proc bank::width {cell} {
    load $cell
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    return [expr {($x1 - $x0) * 0.005}]
}
# Flattened drc(full) of the loaded top cell.
proc bank::check {top} { ulvls::drc_flat $top }
# Finish: write the GDS, or check.
proc bank::finish {name outdir} {
    if {[info exists ::BANK_NESTED]} return   ;# sourced by bank32: keep in memory
    load $name
    select top cell
    if {[bank::mode] eq "drc"} { bank::check $name; return }
    file mkdir $outdir
    cd $outdir
    gds write $name.gds
    # LEF abstract from the same database (a GDS read back loses port class/use)
    lef write $name.lef -hide
}

# drc(full): the latch-up (tap distance) rules; set at top level, as it fails inside a proc
if {[bank::mode] eq "drc" && ![info exists ::BANK_NESTED]} { drc style drc(full) }
set outdir $env(ULVLS_OUT)
set build  [file dirname $outdir]
if {[info exists env(ULVLS_BUILD)]} { set build $env(ULVLS_BUILD) }
set kind rwcm
if {[info exists env(ULVLS_BANK_SHIFTER)] && $env(ULVLS_BANK_SHIFTER) ne ""} { set kind $env(ULVLS_BANK_SHIFTER) }
switch $kind {
    rwcm { set shifter sky130_ulvls__lsbuf_rwcm_1;     set name sky130_ulvls__bank8 }
    iso  { set shifter sky130_ulvls__lsbuf_rwcm_iso_1; set name sky130_ulvls__bank8_iso }
    default { error "ULVLS_BANK_SHIFTER must be rwcm or iso, not '$kind'" }
}
set tap sky130_ulvls__tap_1
foreach c [list $shifter $tap] { bank::leaf $build $c }

set NBIT 8
set ws [bank::width $shifter]
set W  [expr {$ws + [bank::width $tap]}]
set H  [expr {$NBIT * $CELL_H}]

# Leaf pin positions, read from the library LEF (lef/sky130_ulvls.lef, regenerated
# from the leaf layouts by `make lef-update`), so a leaf pin move moves the tile's
# vias with it. bank::pins -> dict pin -> list of met1 rects {x0 y0 x1 y1}.
proc bank::pins {lef cell} {
    set f [open $lef]; set txt [read $f]; close $f
    set pins [dict create]
    set in 0; set pin ""; set layer ""
    foreach line [split $txt \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[llength $w] == 0} continue
        set k [lindex $w 0]
        if {!$in} { if {$k eq "MACRO" && [lindex $w 1] eq $cell} { set in 1 }; continue }
        switch -- $k {
            END   { if {[lindex $w 1] eq $cell} break
                    if {$pin ne "" && [lindex $w 1] eq $pin} { set pin "" } }
            PIN   { set pin [lindex $w 1] }
            OBS   { set pin "" }
            LAYER { set layer [lindex $w 1] }
            RECT  { if {$pin ne "" && $layer eq "met1"} { dict lappend pins $pin [lrange $w 1 4] } }
        }
    }
    if {!$in} { error "bank: no MACRO $cell in $lef" }
    return $pins
}
# A via1 landing (cut 0.15, pad 0.26 wide, 0.32 along the long side) inside one
# of the pin's met1 rects, centre at or above y ymin, placed as `at` says:
# centre / top (0.16 below the rect top) / low (lowest allowed). -> {x y}
proc bank::landing {pins pin {at centre} {ymin -1e9}} {
    if {![dict exists $pins $pin]} { error "bank: leaf pin $pin not on met1 in the LEF" }
    foreach r [dict get $pins $pin] {
        lassign $r x0 y0 x1 y1
        if {$x1 - $x0 < 0.26 - 1e-6} continue
        set lo [expr {max($y0 + 0.16, $ymin)}]
        set hi [expr {$y1 - 0.16}]
        if {$lo > $hi + 1e-6} continue
        set x [expr {($x0 + $x1) / 2.0}]
        switch $at {
            centre { set y [expr {min(max(($y0 + $y1) / 2.0, $lo), $hi)}] }
            top    { set y $hi }
            low    { set y $lo }
        }
        return [list [format %.3f [expr {round($x / 0.005) * 0.005}]] [format %.3f [expr {round($y / 0.005) * 0.005}]]]
    }
    error "bank: leaf pin $pin offers no via1 landing (0.26 wide, above y $ymin)"
}
set lefpins [bank::pins [file join [file dirname [info script]] .. .. lef sky130_ulvls.lef] $shifter]
# A: via1 in the pad. X: the strip is narrower than a via1 pad (a met1 patch
# widens it), via1 0.28 below its top. SLEEP (iso): via1 + via2 whose met2 pad
# (0.14 around the centre in y, via23) stays 0.14 (m2.2) clear of the VDDL strap.
lassign [bank::landing $lefpins A] A_X A_Y
set xr [lindex [dict get $lefpins X] 0]
set X_X [expr {([lindex $xr 0] + [lindex $xr 2]) / 2.0}]
set X_Y [expr {[lindex $xr 3] - 0.28}]
if {$kind eq "iso"} { lassign [bank::landing $lefpins SLEEP low [expr {$VDDL_Y1 + 0.14 + 0.14}]] S_X S_Y }
set TRK 1.70                       ;# met3 track (0.34 + 2 x 0.68) inside each row
# met4 stripes {x0 x1}
set STRIPE(VGND) {0.60 1.80}
set STRIPE(VPWR) {2.40 3.60}
set STRIPE(VDDL) {4.20 5.40}
set STRIPE(SLEEP) {6.60 7.20}

load $name -silent
select top cell
erase *
snap internal
property FIXED_BBOX "0 0 [expr {round($W / 0.005)}] [expr {round($H / 0.005)}]"
property LEFclass BLOCK

for {set i 0} {$i < $NBIT} {incr i} {
    place::at $shifter 0 [expr {$i * $CELL_H}]
    place::at $tap $ws [expr {$i * $CELL_H}]
}
select top cell

# One via centred at (x, y). Magic contact areas include the border of the
# GDS cut (sky130A.tech squares-grid): via1 0.26 -> one 0.15 cut, via2 0.28 ->
# 0.20, via3 0.32 -> 0.20. A cut-sized area writes no cut to the GDS at all.
proc v1 {x y} { ulvls::cut via $x $y 0.26 }
proc v2 {x y} { ulvls::cut via2 $x $y 0.28 }
proc v3 {x y} { ulvls::cut via3 $x $y 0.32 }
# met2 -> met3 via with pads: met2 encloses 0.085 along x, 0.04 along y; met3 0.065
proc via23 {x y} {
    ulvls::rect met2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    v2 $x $y
    ulvls::rect met3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
# a via strip across a stripe at height y: one contact area, Magic grids the cuts
proc cuts {kind x0 x1 y} {
    set h [dict get {v1 0.13 v2 0.14 v3 0.16} $kind]
    set type [dict get {v1 via v2 via2 v3 via3} $kind]
    ulvls::rect $type [expr {$x0 + 0.1}] [expr {$y - $h}] [expr {$x1 - 0.1}] [expr {$y + $h}]
}
# power stack under stripe {x0 x1}: via1 on the met1 rail at y (from 1) or
# none (from 2: the met2 strap), via2 + via3 at y + dy (dy moves them inside
# the tile at its top and bottom rails, where the met4 stripe ends)
proc stack {from x0 x1 y {dy 0}} {
    set yv [expr {$y + $dy}]
    if {$from == 1} {
        cuts v1 $x0 $x1 $y
        ulvls::rect met2 $x0 [expr {min($y, $yv) - 0.2}] $x1 [expr {max($y, $yv) + 0.2}]
    }
    cuts v2 $x0 $x1 $yv
    # met3 reaches the rail centre: at a tile edge it merges with the next tile's
    ulvls::rect met3 $x0 [expr {min($y, $yv - 0.2)}] $x1 [expr {max($y, $yv + 0.2)}]
    cuts v3 $x0 $x1 $yv
}

for {set i 0} {$i < $NBIT} {incr i} {
    set y0 [expr {$i * $CELL_H}]
    # input: via1 on the A pad, met2 to the left edge, via2, met3 pin on the track
    v1 $A_X [expr {$y0 + $A_Y}]
    ulvls::rect met2 0.135 [expr {$y0 + $TRK - 0.14}] [expr {$A_X + 0.16}] [expr {$y0 + $A_Y + 0.14}]
    via23 0.32 [expr {$y0 + $TRK}]
    # output: met1 patch (X strip is narrower than a via1 pad), via1, met2 to the right edge
    ulvls::rect met1 [expr {$X_X - 0.13}] [expr {$y0 + $X_Y - 0.16}] [expr {$X_X + 0.13}] [expr {$y0 + $X_Y + 0.16}]
    v1 $X_X [expr {$y0 + $X_Y}]
    ulvls::rect met2 [expr {$X_X - 0.16}] [expr {$y0 + $TRK - 0.14}] [expr {$W - 0.135}] [expr {$y0 + $X_Y + 0.14}]
    via23 [expr {$W - 0.32}] [expr {$y0 + $TRK}]
    # power stacks: VGND on the bottom rail, VPWR middle rail, VDDL strap
    stack 1 {*}$STRIPE(VGND) $y0 [expr {$i == 0 ? 0.25 : 0}]
    stack 1 {*}$STRIPE(VPWR) [expr {$y0 + $ROW_H}]
    stack 2 {*}$STRIPE(VDDL) [expr {$y0 + ($VDDL_Y0 + $VDDL_Y1) / 2.0}]
    if {$kind eq "iso"} {
        v1 $S_X [expr {$y0 + $S_Y}]
        via23 $S_X [expr {$y0 + $S_Y}]
        ulvls::rect met3 [expr {$S_X - 0.165}] [expr {$y0 + $S_Y - 0.37}] [expr {$S_X + 0.165}] [expr {$y0 + $S_Y + 0.37}]   ;# met3.6 area
        v3 $S_X [expr {$y0 + $S_Y}]
    }
}
stack 1 {*}$STRIPE(VGND) $H -0.25

# pins: signal pins first, then supplies, in the schematic's port order (the
# buses MSB first, as xschem writes A[7:0]): the extracted netlist's .subckt
# line follows this order, and the LVS check compares the two orders
for {set i [expr {$NBIT - 1}]} {$i >= 0} {incr i -1} {
    set y [expr {$i * $CELL_H + $TRK}]
    ulvls::rect met3 0 [expr {$y - 0.165}] 0.80 [expr {$y + 0.165}]
    ulvls::pin A\[$i\] met3 0 [expr {$y - 0.165}] 0.80 [expr {$y + 0.165}] input signal
}
if {$kind eq "iso"} {
    lassign $STRIPE(SLEEP) x0 x1
    ulvls::rect met4 $x0 0 $x1 $H
    ulvls::pin SLEEP met4 $x0 0 $x1 $H input signal
}
for {set i [expr {$NBIT - 1}]} {$i >= 0} {incr i -1} {
    set y [expr {$i * $CELL_H + $TRK}]
    ulvls::rect met3 [expr {$W - 0.80}] [expr {$y - 0.165}] $W [expr {$y + 0.165}]
    ulvls::pin X\[$i\] met3 [expr {$W - 0.80}] [expr {$y - 0.165}] $W [expr {$y + 0.165}] output signal
}
foreach {net use} {VDDL power VPWR power VGND ground} {
    lassign $STRIPE($net) x0 x1
    ulvls::rect met4 $x0 0 $x1 $H
    ulvls::pin $net met4 $x0 0 $x1 $H inout $use
}

bank::finish $name $outdir
if {![info exists ::BANK_NESTED]} { quit -noprompt }
