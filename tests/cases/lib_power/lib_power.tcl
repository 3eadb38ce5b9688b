# report_power smoke test of a sky130_ulvls Liberty (OpenSTA).
# env: ULVLS_KITLIB (kit sky130_fd_sc_hd Liberty), ULVLS_LIB (ours)
# run: sta -no_init -no_splash -exit tests/cases/lib_power/lib_power.tcl
set dir [file dirname [file normalize [info script]]]
read_liberty $::env(ULVLS_KITLIB)
read_liberty $::env(ULVLS_LIB)
read_verilog $dir/lib_power.v
link_design lib_power
create_clock -name clk -period 100000 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {a0 a1 a2 sleep}]
set_input_transition 10000 [get_ports {a0 a1 a2}]
set_input_transition 1 [get_ports sleep]
set_load 0.006 [get_ports {y0 y1 y2 hi lo}]
set_power_activity -input -activity 0.1 -duty 0.5
report_power
report_power -instances [get_cells {u0 u1 u2 ut}] -digits 4
