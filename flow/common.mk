# ============================================================================
# common.mk -- what the lane's flow and the whole logic's share, ihp-sg13g2
# ============================================================================
# Included by lane.mk and config.mk after their design names.

# ---- sources -----------------------------------------------------------------------
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT)/rtl/dubxcan_pkg.sv $(filter-out $(PROJECT)/rtl/dubxcan_pkg.sv,$(sort $(wildcard $(PROJECT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang

# ---- synthesis: the typical Liberty without its area-chosen wire-load -------------
# Both of ORFS's ABC scripts size and buffer by the Liberty's wire-load, which the typical
# Liberty picks by the design's area. Synthesis gets a copy without that selection, so
# that ABC buffers for pin loads alone and repair_design buffers the placed wires.
NO_WIRE_LOAD_LIB          = $(WORK_HOME)/objects/sg13g2_stdcell_typ_no_wire_load.lib

$(NO_WIRE_LOAD_LIB): $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p $(@D)
	sed -e '/default_wire_load_selection *:/d' -e '/default_wire_load *:/d' $< > $@

# ---- corners ---------------------------------------------------------------------
SLOW_STDCELL              = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
FAST_STDCELL              = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# ---- placement ---------------------------------------------------------------------
export PLACE_DENSITY      = 0.60

# A free site each side of every cell eases the detailed router's pin access on Metal2.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- clock tree ------------------------------------------------------------------
# The Liberty's fanout limit of 8 binds the tree as well. Timing is repaired once the
# SDC has been read again on the built tree (post_cts.tcl).
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PROJECT)/flow/post_cts.tcl

# ---- routing ---------------------------------------------------------------------
export MAKE_TRACKS        = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(PROJECT)/flow/fastroute.tcl

# ---- finishing ---------------------------------------------------------------------
# The platform's filler, decaps included: their Activ and GatPoly carry those layers'
# density rules. OpenROAD's density fill, then each corner's slack and power.
export USE_FILL           = 1
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_report.tcl
