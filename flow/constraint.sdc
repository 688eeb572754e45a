# ============================================================================
# constraint.sdc  ring clocks and port bounds of the controller
# ============================================================================

current_design livetherm_ctrl

# ----------------------------------------------------------------------------
# Ring clocks
# ----------------------------------------------------------------------------

# Periods in ns, below the shortest of any corner
set ring_p_period 70000.0
set ring_n_period 30000.0

create_clock -name clk_p -period $ring_p_period [get_ports clk_p]
create_clock -name clk_n -period $ring_n_period [get_ports clk_n]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The rings are free-running and unrelated, so no path between them is
# timed. Crossings rely on the synchroniser and on the stage sequence.
set_clock_groups -asynchronous -group [get_clocks clk_p] -group [get_clocks clk_n]

# ----------------------------------------------------------------------------
# Drivers, loads and derates
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set static_inputs [get_ports {rst_n length[*]}]

# Asynchronous inputs get a 20 ns bound from either ring and no hold check
set_input_delay 0.0 -clock clk_p $static_inputs
set_input_delay 0.0 -clock clk_n -add_delay $static_inputs
set_max_delay 20.0 -ignore_clock_latency -from $static_inputs
set_false_path -hold -from $static_inputs

# The mirror and the host read the outputs with no clock of their own, so
# each output is bounded from whichever ring launches it.
set_output_delay 0.0 -clock clk_p [all_outputs]
set_output_delay 0.0 -clock clk_n -add_delay [all_outputs]
set_max_delay 20.0 -ignore_clock_latency -to [all_outputs]
set_false_path -hold -to [all_outputs]
