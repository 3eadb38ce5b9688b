# The 1.8 V register samples the shifted VDDL-side inputs. At VDDL = 0.3 V an
# up-shifter takes microseconds (Liberty: up to ~6 us tt, ~76 us ss for
# lsbuf_wcm_1), so the capture clock runs at 10 kHz: 100 us period covers the
# slowest shifter at the ss corner with margin. The VDDL-side inputs arrive
# 1 ns after the clock edge.
create_clock -name clk -period 100000.0 [get_ports clk]
set_input_delay 1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
