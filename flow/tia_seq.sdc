current_design tia_seq

# CLOCK
# The flow takes the synthesis target from the clk_period line, so keep that name.
set clk_period 8.0
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
# The flow has no derate setting, so the 5% derate is given here and carries into 6_final.sdc.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# rst_n is released in step with the bench clock, so its recovery and removal at the clear and
# preset pins are timed like any other input.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_input_delay [expr {0.25 * $clk_period}] -clock clk [get_ports {rst_n pd cnt[*]}]

# pd is asynchronous. It clears the sequence through the flops' clear and preset pins and is
# sampled only by the two-flop synchroniser, which holds every other flop at its reset value for
# two edges after pd falls, so its paths are cut.
set_false_path -from [get_ports pd]

# OUTPUTS
# Each output drives one of the kit's enable buffers (sg13g2_buf_2 at most, 2.8 fF at the fast corner).
set_load 0.005 [all_outputs]
set_output_delay [expr {0.25 * $clk_period}] -clock clk [all_outputs]
