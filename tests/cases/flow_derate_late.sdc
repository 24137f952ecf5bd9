create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -cell_delay -data -late 1.0500
set_timing_derate -net_delay -late 1.0500
set_timing_derate -cell_delay -clock -late 1.0200
