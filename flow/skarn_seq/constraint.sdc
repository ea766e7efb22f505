current_design skarn_seq

# the platform takes the synthesis clock period from this line, by its name
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {rst_n en}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {bias_en clamp ready}]
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
