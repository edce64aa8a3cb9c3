# Phase generator constraints, for the ORFS flow and the flow bench

set clk_period 2.5

create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Reset
# rst_n is asserted and released at any time and only reaches the clears of the
# two synchroniser flops, whose second stage times the release into the block.
# We keep a bound of one period on its wire instead of a recovery check against
# clk, and drop the removal check, which has no meaning for an asynchronous input.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Phase outputs
# The phases drive the gates of the track-and-hold switches, about 100 fF on each
# (the load the buf_8 drivers were sized for). Nothing captures them on a clock,
# but every edge must land within the period after the clk edge that launched it,
# so that the edges of neighbouring slots keep their order and the non-overlap gap
# of one period holds. An output delay of 0 sets that bound.
set_load 0.1 [all_outputs]
set_output_delay 0 -clock clk [all_outputs]
