current_design rovtrack_ctrl

# CLOCK
set clock_period 500.0
create_clock -name clk -period $clock_period [get_ports clk]

# SYNCHRONOUS PORTS
set synchronous [get_ports {pd lp duty test test_short test_code[*]}]
set_input_delay [expr {0.2 * $clock_period}] -clock clk $synchronous
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# The comparator bits and the reset have no clock. Each keeps a bound of a
# fifth of the period to its flops, and loses its hold check because the
# synchroniser flops take the bits at any phase. The zero input delay only
# names their clock, and the max delay replaces its setup check.
set asynchronous [get_ports {rst_n cmp_hi cmp_lo}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay [expr {0.2 * $clock_period}] -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
