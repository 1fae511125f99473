# trim_sar timing: 1 MHz trim clock, constrained at 500 ns

current_design trim_sar

# The tester's trim clock runs at 1 MHz. We constrain at half its period,
# which leaves at least 500 ns for the tester's duty cycle and edge placement
# on top of the derate, and still asks nothing of a design this shallow.
set clock_period 500.0
set io_share 0.2

create_clock -name trim_clock -period $clock_period [get_ports clk]
# With 1 ns of hold uncertainty, hold repair put three delay cells between
# the two synchroniser flops, so hold takes 0.1 ns.
set_clock_uncertainty -setup 1.0 [get_clocks trim_clock]
set_clock_uncertainty -hold 0.1 [get_clocks trim_clock]

set inputs [all_inputs -no_clocks]
set_input_delay [expr {$clock_period * $io_share}] -clock trim_clock $inputs
set_output_delay [expr {$clock_period * $io_share}] -clock trim_clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# 5% on-chip variation, which the flow repairs with
set_timing_derate -early 0.95
set_timing_derate -late 1.05
