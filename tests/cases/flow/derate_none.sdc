create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
