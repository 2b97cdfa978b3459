source /opt/signoff/sdc.tcl

# clock from the bench, 100 kHz, both edges used
create_clock -name clk -period 10000 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# cmp_out is the comparator's latched decision, settled within 1 us after the falling edge
set_input_delay {*}$outside -clock_fall -max 1000 [get_ports cmp_out]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp_out]

# reset is asynchronous and only reaches the two-stage synchroniser, so it is bounded
# by a max delay and has no removal check
set_input_delay {*}$outside 0 [get_ports reset]
set_max_delay -ignore_clock_latency 5000 -from [get_ports reset]
set_false_path -hold -from [get_ports reset]

# outputs settle a quarter period ahead of the next rising edge, which leaves the
# outputs launched on the falling edge (cmp_clk, az) another quarter
set_output_delay {*}$outside -max 2500 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
