current_design julion_sequencer

set period 30517.578
set io_budget [expr {0.2 * $period}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# Every output drives one sky130_fd_sc_hd buffer (about 2.3 fF) over a short wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {clk rst_n test}]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# RST_N is asserted at any time but released on the clock by the digital part,
# so its recovery and removal are timed like a data input.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_budget [get_ports rst_n]
set_input_delay {*}$outside -min 0.1 [get_ports rst_n]
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# TEST is asynchronous and reaches only the first register of its synchroniser.
# Its delay counts from the pin, its hold check is dropped, and the wire to the
# synchroniser is held to a fixed bound.
set_input_delay 0.0 -clock clk [get_ports test]
set_false_path -hold -from [get_ports test]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports test]
