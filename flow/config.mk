# ============================================================================
# config.mk -- dubxcan_logic through OpenROAD-flow-scripts on ihp-sg13g2
# ============================================================================

# ---- design ------------------------------------------------------------------
export DESIGN_NAME        = dubxcan_logic
export DESIGN_NICKNAME    = dubxcan_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT)/rtl/dubxcan_pkg.sv $(filter-out $(PROJECT)/rtl/dubxcan_pkg.sv,$(sort $(wildcard $(PROJECT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/flow/dubxcan_logic.sdc
export LOGIC_SDC          = $(SDC_FILE)

# ---- the lane, hardened once (flow/lane.mk) and placed eight times ---------------
LANE                      = $(WORK_HOME)/results/$(PLATFORM)/dxc_lane/base
LANE_LIBS                 = $(WORK_HOME)/objects/dxc_lane_slow.lib $(WORK_HOME)/objects/dxc_lane_fast.lib
export ADDITIONAL_LEFS    = $(LANE)/dxc_lane.lef
export ADDITIONAL_LIBS    = $(WORK_HOME)/objects/dxc_lane_slow.lib
export ADDITIONAL_GDS     = $(LANE)/6_final.gds

# Both of the lane's timing models name their library dxc_lane, and OpenSTA keeps only
# the first of two libraries of one name: each copy is named after its corner.
$(LANE_LIBS) &: $(LANE)/dxc_lane_slow.lib $(LANE)/dxc_lane_fast.lib
	mkdir -p $(WORK_HOME)/objects
	for corner in slow fast; do \
	  sed "1s/^library (dxc_lane) {$$/library (dxc_lane_$$corner) {/" $(LANE)/dxc_lane_$$corner.lib \
	    > $(WORK_HOME)/objects/dxc_lane_$$corner.lib; \
	  head -1 $(WORK_HOME)/objects/dxc_lane_$$corner.lib | grep -qx "library (dxc_lane_$$corner) {"; \
	done

# ---- synthesis -------------------------------------------------------------------
# Both of ORFS's ABC scripts size and buffer by the Liberty's wire-load, which the typical
# Liberty picks by the design's area. Synthesis gets a copy of that Liberty without its
# wire-load selection, so that ABC buffers for pin loads alone and repair_design buffers
# the placed wires. The lane's slow view stands for its pins here.
export LIB_FILES          = $(WORK_HOME)/objects/sg13g2_stdcell_typ_no_wire_load.lib $(ADDITIONAL_LIBS)

$(WORK_HOME)/objects/sg13g2_stdcell_typ_no_wire_load.lib: $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p $(@D)
	sed -e '/default_wire_load_selection *:/d' -e '/default_wire_load *:/d' $< > $@

# ---- corners ---------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(WORK_HOME)/objects/dxc_lane_slow.lib
export FAST_LIB_FILES     = $(FLOW_HOME)/platforms/$(PLATFORM)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib $(WORK_HOME)/objects/dxc_lane_fast.lib
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# ---- floorplan: two rows of four lanes, the registers in the channel between -----
# Lanes 552 um square; 24 um between columns, 151.2 um (40 rows) between the rows;
# 20 um of core margin for the supply ring.
export DIE_AREA           = 0 0 2340.48 1311.66
export CORE_AREA          = 20.16 18.90 2320.32 1292.76
export MACRO_PLACEMENT_TCL = $(PROJECT)/flow/place_lanes.tcl
export MACRO_PLACE_HALO   = 4.8 3.78
export PLACE_DENSITY      = 0.60
export PDN_TCL            = $(PROJECT)/flow/logic_pdn.tcl

# A free site each side of every cell eases the detailed router's pin access on Metal2.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- clock tree ------------------------------------------------------------------
# The Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Timing is repaired once the SDC has been read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PROJECT)/flow/post_cts.tcl

# ---- routing ---------------------------------------------------------------------
export MAKE_TRACKS        = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(PROJECT)/flow/fastroute.tcl

# ---- finishing -------------------------------------------------------------------
# The platform's filler, decaps included. OpenROAD fills Metal1 and the top metals
# around the lanes; Metal2 to Metal5 are filled over the whole GDS, lanes included, by
# the target metal_fill (flow/metal_fill.py), which the density rules need, and the
# target filled_drc checks that GDS with the platform's deck.
export USE_FILL           = 1
export FILL_CONFIG        = $(PROJECT)/flow/fill.json
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_report.tcl

# Neither target has prerequisites: ORFS's own drc target would merge 6_final.gds again
# and check it without the fill.
.PHONY: metal_fill filled_drc
metal_fill:
	($(TIME_CMD) klayout -zz -rd gds=$(RESULTS_DIR)/6_final.gds -rd out=$(RESULTS_DIR)/6_filled.gds \
	  -r $(PROJECT)/flow/metal_fill.py) 2>&1 | tee $(LOG_DIR)/6_metal_fill.log

filled_drc:
	test -s $(RESULTS_DIR)/6_filled.gds
	rm -f $(REPORTS_DIR)/6_drc.lyrdb
	($(TIME_CMD) klayout -rd threads=$(NUM_CORES) -zz -rd in_gds=$(RESULTS_DIR)/6_filled.gds \
	  -rd report_file=$(REPORTS_DIR)/6_drc.lyrdb -r $(KLAYOUT_DRC_FILE)) 2>&1 | tee $(LOG_DIR)/6_drc.log
