current_design tiamesh_seq

# ORFS takes ABC's target from a line 'set clk_period'.
set clk_period 10.0

# CLOCK
create_clock -name clk -period $clk_period [get_ports CLK]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs] ;# sg13g2_buf_2 input and its wire

# OUTPUTS
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# PD is asynchronous. It clears the flip-flops directly and reaches the clock gate's enable
# through an inverter. The two-flop synchroniser takes up its release, so these paths are
# only bounded to one period and have no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]
