# ------------------------------------------------------------------------------
# rx_sequencer.sdc  constraints of the sequencer
# ------------------------------------------------------------------------------

current_design rx_sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# The macro inverts the 19.44 MHz bench clock ahead of the sequencer, so clk
# here is the inverted bench clock. Its period is unchanged and the logic
# has no path between the two edges, so the inversion moves no check.
set clock_period 51.44
create_clock -name seq_clock -period $clock_period [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# en and rst_n are asynchronous to clk and pass through the synchroniser, so
# no path from them is timed.
set_false_path -from [all_inputs -no_clocks]

# The outputs drive the analog through buffers and no clock samples them.
# A fifth of the period is kept for those buffers.
set_output_delay [expr {0.2 * $clock_period}] -clock seq_clock [all_outputs]
