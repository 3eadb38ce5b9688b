# Magic drc(full) of flat arrangement GDS files (scripts/checks/arrange_gds.py),
# each read back as it is: the shapes the kit deck sees, not Magic's own
# assembly of the cells. Prints, per file, "RULE <top> <n> <message>" per rule
# and "DRC <top> <count>" (ulvls::drc_flat; "DRC <top> EMPTY" for a layout
# smaller than one site by one double row).
# env: ULVLS_GDS_FILES (the GDS files; each file's top cell is its base name)
source [file join [file dirname [info script]] .. magic ulvls.tcl]
drc style drc(full)
drc off
# read without Magic's own cell generation: the file's shapes as they are
gds readonly true
foreach f $env(ULVLS_GDS_FILES) {
    set top [file rootname [file tail $f]]
    gds read $f
    load $top
    ulvls::drc_flat $top
}
quit -noprompt
