# Extract a bank tile from its GDS (the taped-out data, leaves included).
# env: ULVLS_GDS, ULVLS_TOP, ULVLS_DIR (output dir), ULVLS_FLAVOUR
#   lvs : devices only -> <top>_lvs.spice (netgen)
#   rc  : R and C (extresist) -> <top>_rc.spice (ngspice)
# Both flattened: a connection the leaf GDS lacks but the tile supplies would
# otherwise show only as an extra leaf port; netgen flattens the schematic's
# leaf instances to compare.
# Each flavour in its own Magic process (TOOLCHAIN s.3).
set top $env(ULVLS_TOP)
set dir $env(ULVLS_DIR)
set flavour $env(ULVLS_FLAVOUR)
file mkdir $dir
cd $dir
gds read $env(ULVLS_GDS)
load $top
flatten ${top}_flat
load ${top}_flat
if {$flavour eq "lvs"} {
    file mkdir ext_lvs
    select top cell
    extract path ext_lvs
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice -p ext_lvs -o ${top}_lvs.spice
} elseif {$flavour eq "rc"} {
    file mkdir ext_rc
    select top cell
    extract path ext_rc
    extract do aliases
    extract all
    ext2sim labels on
    ext2sim -p ext_rc
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -p ext_rc -o ${top}_rc.spice
} else {
    error "unknown extraction flavour '$flavour' (lvs|rc)"
}
# the flat copy is extracted as <top>_flat: give the netlist the tile's name
set out ${top}_${flavour}.spice
set fh [open $out]; set text [read $fh]; close $fh
set text [string map [list "${top}_flat " "$top "] $text]
set fh [open $out w]; puts -nonewline $fh $text; close $fh
quit -noprompt
