# ============================================================================
# lane.mk -- dxc_lane hardened once through OpenROAD-flow-scripts, ihp-sg13g2
# ============================================================================

# ---- design ----------------------------------------------------------------------
export DESIGN_NAME        = dxc_lane
export DESIGN_NICKNAME    = dxc_lane
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT)/rtl/dubxcan_pkg.sv $(filter-out $(PROJECT)/rtl/dubxcan_pkg.sv,$(sort $(wildcard $(PROJECT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/flow/dxc_lane.sdc
export LOGIC_SDC          = $(SDC_FILE)

# ---- synthesis: the typical Liberty without its area-chosen wire-load -------------
export LIB_FILES          = $(WORK_HOME)/objects/sg13g2_stdcell_typ_no_wire_load.lib

$(LIB_FILES): $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p $(@D)
	sed -e '/default_wire_load_selection *:/d' -e '/default_wire_load *:/d' $< > $@

# ---- corners ---------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# ---- floorplan: a fixed square, pins on two sides ---------------------------------
# About 0.12 mm2 of cells after synthesis, 45 % of the core: room for the detailed router
# on Metal2. The core is a whole number of sites (0.48 um) and rows (3.78 um).
export DIE_AREA           = 0 0 552.0 552.0
export CORE_AREA          = 10.08 11.34 541.92 540.54
export PLACE_DENSITY      = 0.60
export IO_CONSTRAINTS     = $(PROJECT)/flow/lane_pins.tcl
export PDN_TCL            = $(PROJECT)/flow/lane_pdn.tcl

# A free site each side of every cell eases the detailed router's pin access on Metal2.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- clock tree ------------------------------------------------------------------
# The Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PROJECT)/flow/post_cts.tcl

# ---- routing ---------------------------------------------------------------------
export MAKE_TRACKS        = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(PROJECT)/flow/fastroute.tcl

# ---- finishing ---------------------------------------------------------------------
# The platform's filler, decaps included: their Activ and GatPoly carry those layers'
# density. OpenROAD fills Metal1 and TopMetal1; TopMetal2 stays free for the grid that
# crosses the lanes, and Metal2 to Metal5 are filled over the whole logic.
export USE_FILL           = 1
export FILL_CONFIG        = $(PROJECT)/flow/lane_fill.json
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_report.tcl
