# OpenSTA reads the kit sky130_fd_sc_hd Liberty and both sky130_ulvls Liberty files,
# then prints every sky130_ulvls cell with report_lib_cell (pg pins included).
# The verdict (no warning about our cells, every pg pin listed) is computed by
# scripts/checks/lib_sta.py from this script's output.
# env: ULVLS_KITLIB, ULVLS_LIBS (space-separated), ULVLS_CELLS
read_liberty $::env(ULVLS_KITLIB)
foreach lib $::env(ULVLS_LIBS) {
    read_liberty $lib
}
foreach lib $::env(ULVLS_LIBS) {
    set name [file rootname [file tail $lib]]
    foreach cell $::env(ULVLS_CELLS) {
        puts "=== $name/$cell"
        report_lib_cell $name/$cell
    }
}
