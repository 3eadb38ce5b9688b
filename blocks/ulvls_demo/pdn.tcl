# PDN of ulvls_demo: the platform VDD/VSS grid (met1 follow-pins, met4/met5
# stripes) plus a second supply VDDL that never touches a row rail:
#   met5/met4 VDDL stripes -> via3 -> a met3 bar over the leaf double row
#   -> via2 onto the met2 VDDL strap of every leaf cell,
# and, for the bank32 macro, a macro grid joining its VDDL pin to the stripes.
# Anchored pin patterns: the platform file's unanchored {VPWR}/{VGND} would
# also catch other names.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
add_global_connection -net {VDDL} -inst_pattern {.*} -pin_pattern {^VDDL$} -power
global_connect

# pdngen draws follow-pins along every row: a 5.44 um double row would get its
# top rail as power where the single rows have ground. Take the double rows out
# for pdngen; pdn_vddl.tcl puts them back unchanged (placement checks need them).
set ::ulvls_dbl_rows {}
foreach r [[ord::get_db_block] getRows] {
    if {[[$r getSite] getName] ne "sky130_ulvls_dbl"} continue
    lappend ::ulvls_dbl_rows [list [$r getName] [$r getSite] {*}[$r getOrigin] [$r getOrient] [$r getDirection] [$r getSiteCount] [$r getSpacing]]
    odb::dbRow_destroy $r
}

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDL}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570} -nets {VDD VSS}
# VDDL met4 stripes halfway between a VDD and a VSS stripe
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset $::env(ULVLS_VDDL_X) -nets {VDDL}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600} -nets {VDD VSS VDDL}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}

set ulvls_bank_cells {}
foreach i [[ord::get_db_block] getInsts] {
    if {[string match *bank* [[$i getMaster] getName]] && [[$i getMaster] isBlock]} { lappend ulvls_bank_cells [[$i getMaster] getName] }
}
if {[llength $ulvls_bank_cells]} {
    define_pdn_grid -name {bank} -voltage_domains {CORE} -macro -cells [lsort -unique $ulvls_bank_cells] \
        -halo {2.0 2.0 2.0 2.0} -grid_over_boundary
    # the macro's VGND, VPWR, VDDL are met4 stripes: vias from the met5 grid
    add_pdn_connect -grid {bank} -layers {met4 met5}
}
# ORFS runs pdngen after this file; the VDDL via stacks onto the leaf cells
# are drawn after it by pdn_vddl.tcl (POST_PDN_TCL).
