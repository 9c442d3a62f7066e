# bioslope_logic: 200 MHz counter clock
source /opt/signoff/sdc.tcl

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# synchronous ports
set synchronous_inputs [get_ports {start cfg_we cfg_addr[*] cfg_wdata[*] rst_n}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $clk_period}] $synchronous_inputs
set_input_delay {*}$outside -min 0.0 $synchronous_inputs
set_output_delay {*}$outside -max [expr {0.3 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n asserts at any time but is released on the counter clock, so it takes an input
# delay like the other ports: that times recovery and removal at the release.

# cmp comes from the continuous-time comparator with no relation to clk and enters the
# two-flop synchroniser. It gets no input delay. A bound of a fifth of the period keeps
# its wire short, because any delay here adds to the comparator's own, and hold has no
# meaning for an asynchronous edge.
set_max_delay -ignore_clock_latency [expr {0.2 * $clk_period}] -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
