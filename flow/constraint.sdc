source /opt/signoff/sdc.tcl

create_clock -name clk -period 25 [get_ports clk]
# presc reaches 180 MHz at most (2.8 GHz / 16), so 200 MHz leaves a margin
create_clock -name presc -period 5 [get_ports presc]

# the domains meet in the synchronised gate and acknowledge, and in the count, which clk reads
# only after the acknowledge has fallen and the count has stopped
set_clock_groups -name domains -asynchronous -group [get_clocks clk] -group [get_clocks presc]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
# the tester drives and samples the ports on clk. Each side is given 10 ns of the 25 ns period,
# and inputs are held 1 ns past the edge.
set inputs [get_ports {rst_n start target[*]}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 1 $inputs
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
