# gieva_search constraints

current_design gieva_search

set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on-chip variation on cells and nets, clock and data alike, in every step of the flow
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# pd and cmp[5:1] are asynchronous. Each is put on clk with no input delay, so that every path
# from it is timed, and then bounded by a max delay with no hold check.
set async_inputs [get_ports {pd cmp[*]}]
set_input_delay 0 -clock clk $async_inputs
set_false_path -hold -from $async_inputs

# pd clears the reset synchroniser at once, and its release is retimed there, so it needs no
# removal check. The bound keeps pd quick to both flops of the synchroniser.
set_max_delay 10 -ignore_clock_latency -from [get_ports pd]

# Each comparator bit goes straight into the first flop of its own synchroniser. The bound keeps
# the five bits within 5 ns of each other.
set_max_delay 5 -ignore_clock_latency -from [get_ports {cmp[*]}]

# The outputs set analog switches, which take them at any time. They must settle within half
# a period of the clock edge.
set_output_delay -max [expr {$clk_period / 2}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
