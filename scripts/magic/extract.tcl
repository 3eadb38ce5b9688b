# Extract one built cell. env: ULVLS_DIR (the cell's build dir), ULVLS_CELL,
# ULVLS_FLAVOUR = lvs (devices only, for netgen) | rc (R and C, for ngspice).
# Each flavour runs in its own Magic process (TOOLCHAIN s.3).
set dir  $env(ULVLS_DIR)
set cell $env(ULVLS_CELL)
set flavour $env(ULVLS_FLAVOUR)
addpath $dir
cd $dir
file mkdir ext_$flavour
load $cell
select top cell
extract path ext_$flavour
extract do aliases
extract all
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
quit -noprompt
