create_clock -name clk250 -period 4.0000 [get_ports {clk250}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
