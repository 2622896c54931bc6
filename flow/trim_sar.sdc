# trim_sar constraints
current_design trim_sar

# Sample clock, 2.048 MHz
set clock_period 488.28125
create_clock -name clk -period $clock_period [get_ports clk]

# Ports
# The marks come from the readout's flip-flops on the same clock, and the trim code and flags go to
# analog switches and pins, so a fifth of the period covers every port.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $clock_period}] -clock clk $inputs
set_input_delay 0 -min -clock clk $inputs
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
