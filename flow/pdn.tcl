# ------------------------------------------------------------------------------
# pdn.tcl  supply grid of the sequencer
# ------------------------------------------------------------------------------

# The stock grid strides 75.6 um on the top metals, wider than this block, so
# the grid here stays on Metal1 to Metal5.

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ring, rails and straps
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_ring -grid {grid} -layers {Metal5 Metal4} -widths {2.0} -spacings {1.0} \
  -core_offsets {2.0}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} \
  -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {20.0} -offset {5.0} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
