current_design lepcurve_ctrl

set clk_period 20.0
set clk_io_pct 0.3

create_clock -name sclk -period $clk_period [get_ports sclk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The chip's logic drives the pins. Each trim line ends on one level shifter
# beside the block, whose three thick-oxide gates take about 7 fF, plus a short wire.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# The serial master moves SDI, LOAD and RST_N 30% of the period after a
# rising SCLK, which serves as both the earliest and the latest change.
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock sclk [get_ports {sdi load rst_n}]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock sclk [all_outputs]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
