# meerkat-phase logic constraints

# Sample clock
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Limit slew and fanout
set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]

# Sampler taps
# The latches resolve after the rising edge of clk and hold until the next one, while the logic
# captures them on the falling edge. The budget covers the clock driver, the slowest decision and
# the wiring to the logic, and the taps never change before the rising edge.
set taps [get_ports {qp[*] qn[*]}]
set_input_delay -clock clk -max 3.0 $taps
set_input_delay -clock clk -min 0.0 $taps

# Reset and power-down
# Both are asynchronous to clk and pass through two-register synchronisers, so they keep only a
# bound on their wiring and no hold check.
set async_inputs [get_ports {rst_n pd}]
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# Every output changes after the falling edge, and the user's logic reads it on the rising edge.
# The user keeps 8 ns of the half period for wiring and setup.
set_output_delay -clock clk -max 8.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
