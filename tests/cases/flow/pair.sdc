# 100 ns clock, with ports timed against its rising edge
create_clock -name clk -period 100 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_delay -clock clk 0.0 [get_ports d]
set_output_delay -clock clk 0.0 [get_ports q]
set_load 0.005 [get_ports q]
