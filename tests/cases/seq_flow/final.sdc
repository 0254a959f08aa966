###############################################################################
# Created by write_sdc
###############################################################################
current_design tia_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 8.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {cnt[0]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {cnt[1]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {cnt[2]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {cnt[3]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pd}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {bias_en}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {fast}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ready}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {stage_en}]
set_false_path\
    -from [get_ports {pd}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0050 [get_ports {bias_en}]
set_load -pin_load 0.0050 [get_ports {fast}]
set_load -pin_load 0.0050 [get_ports {ready}]
set_load -pin_load 0.0050 [get_ports {stage_en}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {pd}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cnt[3]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cnt[2]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cnt[1]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cnt[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
