# ============================================================================
# lane_pdn.tcl -- dxc_lane's grid: Metal1 rails, TopMetal1 stripes as its pins
# ============================================================================
# No ring and no TopMetal2: the whole logic's grid crosses the lanes on TopMetal2.

# ---- nets -------------------------------------------------------------------------
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ---- grid -------------------------------------------------------------------------
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1}    -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.20} -pitch {75.6} -offset {13.6}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
