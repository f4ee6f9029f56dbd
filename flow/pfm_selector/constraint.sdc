# PFM selector constraints

current_design pfm_selector

# Clock from the tank's zero crossing, 144 MHz
set period 6.944
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set flag_inputs [get_ports {rail_ok full long}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rail_ok full long}]
set_load 0.010 [all_outputs]

# Budget the ports from the clk pin
# The latches work from clk as it enters the block, so the budgets count from
# the port and the clock tree's latency is charged to the selector.

# Flags from the latches settle within 2 ns of the clk rising edge
# The RTL testbench moves them 1 ns after the edge. They are captured at the
# falling edge.
set_input_delay -clock clk -max 2.0 $flag_inputs
set_input_delay -clock clk -min 0.0 $flag_inputs

# Drop the removal check on rail_ok
# rail_ok rises with the rail at any phase of clk, so no budget can hold its
# removal. Its recovery keeps the flags' budget. A release on a clock edge can
# only delay the first count by one cycle, because count[0] is the only
# register whose next state differs from its reset state.
set_false_path -hold -from [get_ports rail_ok]

# Give wake 2.5 ns after the clk rising edge
# The rfn latch samples wake onto armed in the first half-cycle, while rfn is
# low. This leaves the sampling device about 1 ns of that half.
set_output_delay -clock clk -max [expr {$period - 2.5}] [get_ports wake]
set_output_delay -clock clk -min 0.0 [get_ports wake]

# Give the rate code the half cycle after the clk falling edge
# In the rectifier only the benches read r144, r36 and r18. The wake register
# takes the code inside the block.
set_output_delay -clock clk -clock_fall -max [expr {$period / 2}] [get_ports {r144 r36 r18}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {r144 r36 r18}]
