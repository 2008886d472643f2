create_clock -name clk125 -period 8.0000 -waveform {0.0000 4.0000} [get_ports {clk125}]
set_propagated_clock [get_clocks {clk125}]
set_clock_uncertainty -setup 0.1000 [get_clocks {clk125}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
