# ============================================================================
# post_cts.tcl -- the SDC again on the built tree, then repair
# ============================================================================

# ---- clock tree names without brackets --------------------------------------------
# The tree builder names its buffers and nets after the clock's net (clkbuf_leaf_4_ck200[1]).
# OpenSTA finds no such name when it reads the extracted SPEF back, which left the ck200
# trees without parasitics in the final timing; they are renamed with an underscore.
set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
  set name [$object getName]
  if {[regexp {^clk.*\]$} $name]} {
    $object rename [string map {[ _ ] {}} $name]
  }
}

# ---- timing on the built tree --------------------------------------------------------
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
