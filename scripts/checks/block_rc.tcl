# Parasitics of the routed block at one parasitic (RC) corner: OpenRCX on the
# final database with the kit's rule deck of that corner (rc_corners: in the
# spec), written as SPEF for the block STA of every library corner paired with it.
# env: BLK_RES (results dir), RC_NAME (nom|max|min), RC_RULES (rule deck), RC_OUT (.spef)
foreach v {BLK_RES RC_NAME RC_RULES RC_OUT} {
    if {![info exists ::env($v)]} { puts "block_rc: $v is not set"; exit 2 }
}
if {![file exists $::env(RC_RULES)]} { puts "block_rc: no rule deck $::env(RC_RULES)"; exit 2 }
read_db $::env(BLK_RES)/6_final.odb
define_process_corner -ext_model_index 0 $::env(RC_NAME)
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $::env(RC_OUT)
# the record of what was extracted with which deck, read by the spec check
set f [open [file rootname $::env(RC_OUT)].rules w]
puts $f "rc $::env(RC_NAME) rules [file tail $::env(RC_RULES)]"
close $f
puts "RC $::env(RC_NAME): [file tail $::env(RC_RULES)] -> $::env(RC_OUT)"
