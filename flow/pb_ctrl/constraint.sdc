current_design pb_ctrl

set period 100.0
create_clock -name clock -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clock]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {RSTN EN RANGE BIASOK}]
set outputs [get_ports {ENG RSEL}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# RSTN, EN, RANGE and BIASOK are asynchronous and each enters a two flip-flop synchroniser, so a fifth of the period bounds them.
set_input_delay -max [expr {0.2 * $period}] -clock clock $inputs
set_input_delay -min 0.0 -clock clock $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clock $outputs
set_output_delay -min 0.0 -clock clock $outputs
