# ============================================================================
# place_lanes.tcl -- the eight lanes in two rows of four
# ============================================================================
# Lane i at column i mod 4; lanes 0-3 below the channel, mirrored so that their
# register pins face it, lanes 4-7 above it. Each lane's analog pins face the die's edge.
set column {30.24 606.24 1182.24 1758.24}
set row    {26.46 729.66}
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] ne "dxc_lane"} { continue }
  if {![regexp {g_lane\\?\[(\d+)\\?\]} [$inst getName] -> i]} {
    error "place_lanes: no lane number in [$inst getName]"
  }
  set r [expr {$i / 4}]
  place_macro -macro_name [$inst getName] \
    -location [list [lindex $column [expr {$i % 4}]] [lindex $row $r]] \
    -orientation [expr {$r == 0 ? "MX" : "R0"}]
}
