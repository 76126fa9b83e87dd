source /opt/signoff/sdc.tcl

# 8.192 MHz for 4000 frames/s, which also covers the 4.096 MHz clock of 2000 frames/s
create_clock -name clk -period 122.0703125 [get_ports clk]

# column drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# The column drives and reads every port through one kit inverter, from and into registers on clk,
# so delays count from the registers' mean clock arrival. 5 ns covers such a register, the inverter
# and its line at the slow corner; the minimum of 0 takes no credit for them.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 5.0 [all_inputs -no_clocks]
set_input_delay {*}$outside -min 0.0 [all_inputs -no_clocks]
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
