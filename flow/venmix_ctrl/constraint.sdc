current_design venmix_ctrl

# Times the registers' clear pins through to Q, so that the power-down drop is a path.
set sta_preset_clear_arcs_enabled 1

# CLOCK
create_clock -name clk -period 31.25 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATE
# Every cell and wire 5 percent slow for setup and 5 percent fast for hold, at both corners
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ASYNCHRONOUS INPUTS
# EN, RST_N and GAIN_LOW have no timing relation to CLK. GAIN_LOW and the release of
# EN and RST_N pass through two-stage synchronisers, so these inputs keep a bound on
# their wires in place of a clocked budget, and have no hold or removal check.
set asynchronous [get_ports {EN RST_N GAIN_LOW}]
set clears [get_ports {EN RST_N}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# EN or RST_N low clears every register at once, so a path through one register's
# clear and Q into another register never launches anything.
set_false_path -from $clears -through [all_registers -output_pins] -to [all_registers]

# POWER-DOWN
# EN or RST_N low to every output through the clears
set_max_delay 3.0 -from $clears -to [all_outputs]

# OUTPUTS
# The enables go to analog blocks that settle over microseconds, so each output only
# has to follow its register within one period.
set_output_delay 0.0 -clock clk [all_outputs]
