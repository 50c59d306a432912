# ============================================================================
# lane_pins.tcl -- dxc_lane's pins: the analog lane above, the registers below
# ============================================================================
# Top edge: ck200, the deserialiser's words and the codes to the lane's pins. Bottom
# edge: clk, reset and everything to or from the registers, which sit between the lanes.
set analog {}
set digital {}
foreach term [[ord::get_db_block] getBTerms] {
  set name [$term getName]
  if {[$term getSigType] in {POWER GROUND}} { continue }
  if {[regexp {^(ck200|rx_q|boost_q|cal_q|wgt_q|tap_q|tap_s_q|dly_q|trim_|lvl_q|lvl_se_q|lvl_so_q)} $name]} {
    lappend analog $name
  } else {
    lappend digital $name
  }
}
set_io_pin_constraint -region top:*    -pin_names $analog
set_io_pin_constraint -region bottom:* -pin_names $digital
