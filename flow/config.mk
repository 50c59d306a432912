# ============================================================================
# config.mk -- dubxcan_logic through OpenROAD-flow-scripts on ihp-sg13g2
# ============================================================================
# Read by flow/run.sh with PROJECT set to the project's root.

# ---- design ------------------------------------------------------------------
export DESIGN_NAME        = dubxcan_logic
export DESIGN_NICKNAME    = dubxcan_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT)/rtl/dubxcan_pkg.sv $(filter-out $(PROJECT)/rtl/dubxcan_pkg.sv,$(sort $(wildcard $(PROJECT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/flow/dubxcan_logic.sdc

# ---- corners: slow and fast Liberty both repaired and timed -------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.10

# ---- floorplan and placement ---------------------------------------------------
export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100

# ---- clock tree: the Liberty's fanout limit of 8 binds the tree too -------------
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- finishing -------------------------------------------------------------------
export USE_FILL           = 1
