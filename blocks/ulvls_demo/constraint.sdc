# 1.8 V side at 50 MHz; the VDDL-side inputs arrive 1 ns after the clock edge
# (the up-shifters themselves are slow at VDDL = 0.3 V: see reports/block.md).
create_clock -name clk -period 20.0 [get_ports clk]
set_input_delay 1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
