# ============================================================================
# lane.mk -- dxc_lane hardened once through OpenROAD-flow-scripts, ihp-sg13g2
# ============================================================================

# ---- design ----------------------------------------------------------------------
export DESIGN_NAME        = dxc_lane
export DESIGN_NICKNAME    = dxc_lane
export SDC_FILE           = $(PROJECT)/flow/dxc_lane.sdc
export LOGIC_SDC          = $(SDC_FILE)

include $(PROJECT)/flow/common.mk

export LIB_FILES          = $(NO_WIRE_LOAD_LIB)
export SLOW_LIB_FILES     = $(SLOW_STDCELL)
export FAST_LIB_FILES     = $(FAST_STDCELL)

# ---- floorplan: a fixed square, pins on two sides ---------------------------------
# About 0.12 mm2 of cells after synthesis, 45 % of the core: room for the detailed router
# on Metal2. The core is a whole number of sites (0.48 um) and rows (3.78 um).
export DIE_AREA           = 0 0 552.0 552.0
export CORE_AREA          = 10.08 11.34 541.92 540.54
export IO_CONSTRAINTS     = $(PROJECT)/flow/lane_pins.tcl
export PDN_TCL            = $(PROJECT)/flow/lane_pdn.tcl

# ---- fill ------------------------------------------------------------------------
# OpenROAD fills Metal1 and TopMetal1; TopMetal2 stays free for the grid that crosses
# the lanes, and Metal2 to Metal5 are filled over the whole logic.
export FILL_CONFIG        = $(PROJECT)/flow/lane_fill.json
