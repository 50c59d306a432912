# ============================================================================
# logic_pdn.tcl -- the whole logic's grid, over the eight lanes
# ============================================================================
# The platform's grid (ring, Metal1 rails, TopMetal1 and TopMetal2 stripes); each lane
# brings its own rails and TopMetal1 stripes (flow/lane_pdn.tcl), which the TopMetal2
# stripes meet where they cross.

# ---- nets -------------------------------------------------------------------------
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ---- standard cells ---------------------------------------------------------------
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5}
add_pdn_stripe -grid {grid} -layer {Metal1}    -width {0.44} -pitch {7.56} -offset {0} \
  -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.20} -pitch {75.6} -offset {13.6} \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.20} -pitch {75.6} -offset {13.6} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# ---- the lanes --------------------------------------------------------------------
define_pdn_grid -name {lanes} -macro -cells {dxc_lane} -voltage_domains {CORE}
add_pdn_connect -grid {lanes} -layers {TopMetal1 TopMetal2}
