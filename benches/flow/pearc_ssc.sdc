current_design pearc_ssc

# clocks
# 1.4 ns is 714 MHz, the same budget as for the test mode's tap of the clock.
create_clock -name clk_ssc -period 1.4 [get_ports clk_ssc]

# The divided clock is named at the kit buffer after the ring, not at the register's output, where the clock tree
# builder fails.
create_generated_clock -name clk_div -source [get_ports clk_ssc] -divide_by 4 [get_pins divider_tap/X]

# reset release into the divided domain
# reset_n rises at an edge of clk_ssc where the ring is held at zero, and clk_div first rises two periods later,
# so recovery is timed over those two periods. clk_div does not rise at the releasing edge, so the removal check
# that the timer would make there has no edge to meet.
set_multicycle_path 2 -setup -start -from [get_clocks clk_ssc] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_ssc] -to [get_clocks clk_div]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous inputs
# ssc_en meets a two-stage synchroniser and clear_n clears the block, so each keeps a bound on its delay in place
# of a budget against a clock.
set_max_delay 1.4 -ignore_clock_latency -from [get_ports {ssc_en clear_n}]
set_false_path -hold -from [get_ports {ssc_en clear_n}]

# outputs
# ssc holds for a whole step of eight divided cycles, so one divided period bounds it.
set_output_delay 0 -clock clk_div [all_outputs]
