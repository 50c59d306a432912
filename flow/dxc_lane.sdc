# ============================================================================
# dxc_lane.sdc -- one lane's clocks, crossings and pins, hardened alone
# ============================================================================
current_design dxc_lane

# ---- clocks -----------------------------------------------------------------
set clk_period   10.0
set ck200_period  5.0
create_clock -name clk   -period $clk_period   [get_ports clk]
create_clock -name ck200 -period $ck200_period [get_ports ck200]
set_clock_uncertainty 0.10 [all_clocks]

# propagated once the tree is built (flow/post_cts.tcl)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- crossings ----------------------------------------------------------------
# Every path between clk and ck200 goes through the lane's FIFO (Gray pointers into
# two-flop synchronisers, the memory read behind them), its reset synchroniser or its
# code transfer (request and acknowledge through dxc_sync, the codes held meanwhile).
# Each is bounded to one ck200 period of data delay with the clock latencies left out:
# a Gray pointer then reaches its synchroniser before the next value can follow it, and
# the codes have settled before their request has passed two flops. No phase to check
# hold against.
set_max_delay $ck200_period -ignore_clock_latency -from [get_clocks clk]   -to [get_clocks ck200]
set_max_delay $ck200_period -ignore_clock_latency -from [get_clocks ck200] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]   -to [get_clocks ck200]
set_false_path -hold -from [get_clocks ck200] -to [get_clocks clk]

# ---- drive and load ---------------------------------------------------------------
# The register side's wires run up to 2 mm along the channel; the codes go to the die's
# edge beside the lane.
set reg_out [get_ports {rd_word[*] finished locked flag}]
set codes   [get_ports {boost_q[*] cal_q wgt_q[*] tap_q[*] tap_s_q dly_q[*] trim_de_q[*]
                        trim_ee_q[*] trim_do_q[*] trim_eo_q[*] lvl_q[*] lvl_se_q lvl_so_q}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.150 $reg_out
set_load 0.050 $codes

# Port budgets count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl

# ---- neighbour flags: tied where the lane is placed --------------------------------
set_false_path -from [get_ports {has_l has_r}]

# ---- register side (clk), across the wiring between the lanes ------------------------
# The registers launch and capture on clk. A read passes the registers' held address,
# the wires to the lane, its read window, the wires back and the registers' multiplexer
# to prdata's pin in one period: 3 ns before the lane's inputs, 4 ns after its outputs,
# 3 ns for the window.
set reg_in  [get_ports {rst_n mode dly_step[*] ratio[*] ui_codes[*] to_all[*] th_tw[*] th_lvl[*]
                        start clr_cnt wr_codes wr_trims wr_levels wdata[*] rd_sel[*]}]
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside [expr {0.3 * $clk_period}] $reg_in
set_output_delay {*}$outside [expr {0.4 * $clk_period}] $reg_out

# ---- deserialiser words (ck200) --------------------------------------------------
# deser4 loads its q outputs on the rising edge of its ck200 pin, the net that the
# lane's ck200 pin is on, so these delays count from the pin. The lane's flops see that
# edge later, through their clock tree, and a word that changes at the -min would
# reach them before they have taken the one before it: the flow's hold repair adds
# delay on these inputs. ck200 to q and qe at deser4's pins (bench deser, schematic),
# largest at slow (q_tcq_max_ps 379.7) and smallest at fast (q_tcq_min_ps 169.4):
set deser_tcq_max 0.380
set deser_tcq_min 0.169
set words [get_ports {rx_qe[*] rx_qo[*] rx_qee rx_qoe}]
set_input_delay -max $deser_tcq_max -clock ck200 $words
set_input_delay -min $deser_tcq_min -clock ck200 $words

# ---- codes (ck200) -----------------------------------------------------------------
# dxc_code_xfer launches the codes on ck200; they are static between transfers except
# the delay code, which steps once a ck200 cycle and must have settled at the lane
# within that cycle.
set_output_delay {*}[at_mean_arrival ck200] [expr {0.2 * $ck200_period}] $codes

# ---- derate: 5 % on every cell and net, both corners --------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
