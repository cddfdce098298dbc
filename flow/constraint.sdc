# Controller constraints
# Times in ps and loads in fF, the kit's units.

current_design slotune_ctrl

# Time the restart path through the Gray counter's clear
# OpenSTA leaves preset and clear arcs out by default, so the path from the sequencer's restart register
# through the Gray registers' asynchronous clear to the sampling registers' D would go untimed. With the
# arcs enabled it is a ref_clk-to-ref_clk path of one reference period, which report_checks -through the
# clear pins shows. OpenSTA's write_sdc keeps the variable, so every stage of the flow times the path.
set ::sta_preset_clear_arcs_enabled 1

# Clocks
# fb reaches about 560 MHz in the band search (a 6.72 GHz ring at band 0 divided by 12).
set ref_period 4000
set fb_period 1700
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reference-domain ports
set io_delay [expr {$ref_period * 0.2}]
set_input_delay $io_delay -clock ref_clk [delete_from_list [all_inputs -no_clocks] [get_ports fb]]
set_output_delay $io_delay -clock ref_clk [all_outputs]

# Gray count from fb to ref_clk
# Only one bit changes per feedback edge, so the skew between the bits, not the clock relation, decides
# whether a sample is the old or the new count. Bounding every bit's path by one feedback period keeps the
# bits' skew below the spacing of their changes. Hold is not checked across the asynchronous crossing.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# Restart into the fb domain
# restart holds the dividers, so fb is still while it is high, and the first feedback edge after its fall
# comes at least N - 1 ring periods later. The clear's recovery and removal against fb need no check.
set_false_path -from [get_clocks ref_clk] -to [get_clocks fb]
