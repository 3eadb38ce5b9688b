# Extract one built cell, leaf or tile. env: ULVLS_DIR (the cell's build dir),
# ULVLS_CELL, ULVLS_FLAVOUR = lvs (devices only, for netgen) | rc (R and C, for
# ngspice); for the tiles and the macro also ULVLS_EXTRACT_GDS, their GDS.
# Leaf: the cell's .mag in ULVLS_DIR, extracted as drawn.
# ULVLS_EXTRACT_GDS: the cell read back from that GDS (the taped-out data,
# leaves included) and flattened: a connection the leaf GDS lacks but the tile
# supplies would otherwise show only as an extra leaf port (netgen flattens the
# schematic's leaf instances to compare). The netlist keeps the cell's name.
# (Not ULVLS_GDS: blocks/ulvls_demo/run_flow.sh passes the block's extra GDS
# files under that name.)
# Each flavour runs in a fresh Magic process: an extraction in a reused one
# once gave a substrate node disconnected from VNB in the .res.ext.
set dir  $env(ULVLS_DIR)
set cell $env(ULVLS_CELL)
set flavour $env(ULVLS_FLAVOUR)
if {[info exists env(ULVLS_EXTRACT_GDS)] && $env(ULVLS_EXTRACT_GDS) ne ""} {
    file mkdir $dir
    cd $dir
    gds read $env(ULVLS_EXTRACT_GDS)
    load $cell
    flatten ${cell}_flat
    set top ${cell}_flat
} else {
    addpath $dir
    cd $dir
    set top $cell
}
file mkdir ext_$flavour
load $top
select top cell
extract path ext_$flavour
extract do aliases
extract all
# Magic writes the coupling "cap" lines of a cell in hash-table order, which
# changes from run to run (two clean clones of one commit: the same lines in
# another order); ext2sim, extresist and ext2spice read the .ext back from disk
# and sum in file order, so the last digits of the R+C netlist, and after its
# 4-digit rounding the Liberty, changed with it. Each run of cap lines is sorted.
proc canon_ext {path} {
    set fh [open $path]; set lines [split [read $fh] "\n"]; close $fh
    set out {}; set run {}
    foreach l $lines {
        if {[string match "cap *" $l]} { lappend run $l; continue }
        if {$run ne {}} { lappend out {*}[lsort $run]; set run {} }
        lappend out $l
    }
    if {$run ne {}} { lappend out {*}[lsort $run] }
    set fh [open $path w]; puts -nonewline $fh [join $out "\n"]; close $fh
}
foreach f [glob -nocomplain [file join ext_$flavour *.ext]] { canon_ext $f }
if {$flavour eq "lvs"} {
    ext2spice lvs
    ext2spice -p ext_$flavour -o ${cell}_lvs.spice
} elseif {$flavour eq "rc"} {
    ext2sim labels on
    ext2sim -p ext_$flavour
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -p ext_$flavour -o ${cell}_rc.spice
} else {
    error "unknown extraction flavour '$flavour' (lvs|rc)"
}
if {$top ne $cell} {
    # the flat copy was extracted as <cell>_flat: give the netlist the cell's name
    set out ${cell}_${flavour}.spice
    set fh [open $out]; set text [read $fh]; close $fh
    set text [string map [list "${top} " "$cell "] $text]
    set fh [open $out w]; puts -nonewline $fh $text; close $fh
}
quit -noprompt
