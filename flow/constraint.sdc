current_design pbs_ctrl

set clk_period 4000.0
set io_fraction 0.2

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# INPUTS
# rst_n, gain, cal and dc are synchronised inside the block and count is held
# static by the system, so these delays only bound the routing to the first
# flops.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk $inputs

# The comparator decides on the falling edge within 200 ns and holds its
# output, and comp is taken unsynchronised at the next rising edge.
set_input_delay 200.0 -clock clk -clock_fall [get_ports comp]

# OUTPUTS
# Wire estimate to the channel's switch-driver inverters
set_load 0.02 [all_outputs]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
