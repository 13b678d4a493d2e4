# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock tree is built
# ------------------------------------------------------------------------------

# SDC_FILE is erased by this stage, so the constraints come in under a name of
# their own.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]

repair_timing_helper
detailed_placement
check_placement -verbose
