# IO_CONSTRAINTS of ulvls_demo: VDDL-side inputs on the left edge, results on
# the right, so no route has to cross the bank32 macro (its met4 supply pins
# span its full height).
proc ulvls_names {pattern} {
    set l {}
    foreach p [get_ports $pattern] { lappend l [get_name $p] }
    return $l
}
set_io_pin_constraint -region left:* -pin_names [concat [ulvls_names a_l*] [ulvls_names bus_l*] [ulvls_names clk]]
set_io_pin_constraint -region right:* -pin_names [concat [ulvls_names q*] [ulvls_names par]]
