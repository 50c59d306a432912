# ============================================================================
# config.mk -- dubxcan_logic through OpenROAD-flow-scripts on ihp-sg13g2
# ============================================================================

# ---- design ------------------------------------------------------------------
export DESIGN_NAME        = dubxcan_logic
export DESIGN_NICKNAME    = dubxcan_logic
export SDC_FILE           = $(PROJECT)/flow/dubxcan_logic.sdc
export LOGIC_SDC          = $(SDC_FILE)

include $(PROJECT)/flow/common.mk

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

# The lane's slow view stands for its pins in synthesis.
export LIB_FILES          = $(NO_WIRE_LOAD_LIB) $(ADDITIONAL_LIBS)
export SLOW_LIB_FILES     = $(SLOW_STDCELL) $(WORK_HOME)/objects/dxc_lane_slow.lib
export FAST_LIB_FILES     = $(FAST_STDCELL) $(WORK_HOME)/objects/dxc_lane_fast.lib

# ---- floorplan: two rows of four lanes, the registers in the channel between -----
# Lanes 552 um square; 24 um between columns, 151.2 um (40 rows) between the rows;
# 20 um of core margin for the supply ring.
export DIE_AREA           = 0 0 2340.48 1311.66
export CORE_AREA          = 20.16 18.90 2320.32 1292.76
export MACRO_PLACEMENT_TCL = $(PROJECT)/flow/place_lanes.tcl
export MACRO_PLACE_HALO   = 4.8 3.78
export PDN_TCL            = $(PROJECT)/flow/logic_pdn.tcl

# ---- fill and DRC ------------------------------------------------------------------
# OpenROAD fills Metal1 and the top metals around the lanes; Metal2 to Metal5 are filled
# over the whole GDS, lanes included, by the target metal_fill (flow/metal_fill.py), and
# the target filled_drc checks that GDS with the platform's deck. Neither target has
# prerequisites: ORFS's own drc target would merge 6_final.gds again and check it
# without the fill.
export FILL_CONFIG        = $(PROJECT)/flow/fill.json

.PHONY: metal_fill filled_drc
metal_fill:
	($(TIME_CMD) klayout -zz -rd gds=$(RESULTS_DIR)/6_final.gds -rd out=$(RESULTS_DIR)/6_filled.gds \
	  -r $(PROJECT)/flow/metal_fill.py) 2>&1 | tee $(LOG_DIR)/6_metal_fill.log

filled_drc:
	test -s $(RESULTS_DIR)/6_filled.gds
	rm -f $(REPORTS_DIR)/6_drc.lyrdb
	($(TIME_CMD) klayout -rd threads=$(NUM_CORES) -zz -rd in_gds=$(RESULTS_DIR)/6_filled.gds \
	  -rd report_file=$(REPORTS_DIR)/6_drc.lyrdb -r $(KLAYOUT_DRC_FILE)) 2>&1 | tee $(LOG_DIR)/6_drc.log
