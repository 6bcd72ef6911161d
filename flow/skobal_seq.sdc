set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads outside
set_driving_cell -lib_cell sky130_fd_sc_hd__and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__and2b_1 -pin X [get_ports rst_n]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 5.0 [get_ports {rst_n low_gain low_power}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n low_gain low_power}]
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The reset's release is asynchronous to clk (both come from EN outside), so removal is not
# checked. Only the first flop of each synchroniser can see D differ from Q at the release; the second
# absorbs it.
set_false_path -hold -from [get_ports rst_n]

# The mode pins are asynchronous to clk and each drives only the first flop of its own
# synchroniser, so hold is not checked on them. Setup holds the wire to that flop inside the budget.
set_false_path -hold -from [get_ports {low_gain low_power}]
