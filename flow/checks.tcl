# ------------------------------------------------------------------------------
# checks.tcl  timing and electrical checks at one corner
# ------------------------------------------------------------------------------

# One Liberty corner a session, so no latency of another corner leaks in.
read_liberty $::env(SEQ_LIB)
read_db      $::env(SEQ_ODB)
read_spef    $::env(SEQ_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)

# registers and their clock
set registers [llength [all_registers -clock_pins]]
set clocked   [llength [all_registers -clock seq_clock -clock_pins]]

# The fanout count crashes unless the fanout slack has been asked for first.
sta::max_fanout_check_slack

set antenna_nets [check_antennas]

# results
set out [open $::env(SEQ_OUT) w]
puts $out "corner $::env(SEQ_CORNER)"
puts $out "registers $registers"
puts $out "unclocked_registers [expr {$registers - $clocked}]"
puts $out "setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts $out "hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts $out "max_slew [sta::max_slew_violation_count]"
puts $out "max_capacitance [sta::max_capacitance_violation_count]"
puts $out "max_fanout [sta::max_fanout_violation_count]"
puts $out "antenna_nets $antenna_nets"
puts $out "end"
close $out
