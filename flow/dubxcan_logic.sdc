# ============================================================================
# dubxcan_logic.sdc -- the logic's clocks, crossings and ports, 100 MHz
# ============================================================================
current_design dubxcan_logic

# ---- clocks -----------------------------------------------------------------
# clk: the clock lane's /8, taken before the lanes' delay lines
# ck200[i]: lane i's /4 of its delayed ck; its phase against clk and the other lanes
#           follows that lane's delay code, so each is a clock of its own
set clk_period   10.0
set ck200_period  5.0
set lanes [llength [get_ports {ck200[*]}]]

create_clock -name clk -period $clk_period [get_ports clk]
for {set i 0} {$i < $lanes} {incr i} {
  create_clock -name ck200_$i -period $ck200_period [get_ports "ck200\[$i\]"]
}
set_clock_uncertainty 0.10 [all_clocks]

# propagated once the tree is built (flow/post_cts.tcl)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- crossings ----------------------------------------------------------------
# Every path between clk and a lane's ck200 goes through that lane's FIFO (Gray
# pointers into two-flop synchronisers, the memory read behind them), its reset
# synchroniser or its code transfer (request and acknowledge through dxc_sync, the
# codes held meanwhile). Each is bounded to one ck200 period of data delay with the
# clock latencies left out, the shorter of the two periods. A Gray pointer then reaches
# its synchroniser before the next value can follow it, and the codes have settled
# before their request has passed two flops. There is no phase to check hold against.
for {set i 0} {$i < $lanes} {incr i} {
  set_max_delay $ck200_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks ck200_$i]
  set_max_delay $ck200_period -ignore_clock_latency -from [get_clocks ck200_$i] -to [get_clocks clk]
  set_false_path -hold -from [get_clocks clk] -to [get_clocks ck200_$i]
  set_false_path -hold -from [get_clocks ck200_$i] -to [get_clocks clk]
}

# ---- drive and load ---------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- APB, reset, interrupt and transmit words (clk) --------------------------------
set apb_in  [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set apb_out [get_ports {prdata[*] pready pslverr irq tx_word[*]}]
# budgets from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside [expr {0.2 * $clk_period}] $apb_in
set_output_delay {*}$outside [expr {0.2 * $clk_period}] $apb_out

# ---- deserialiser words (ck200) --------------------------------------------------
# deser4 loads its q outputs on the rising edge of its ck200 pin, the same net as the
# logic's ck200 port, so these delays count from the port. The logic's flops see that
# edge about 1 ns later through their clock tree, and a word that changes at the -min
# would reach them before they have taken the one before it. The flow's hold repair
# therefore adds delay on these inputs. ck200 to q and qe at deser4's pins from
# benches/deser.sp (schematic), largest at slow (q_tcq_max_ps 379.7) and smallest at
# fast (q_tcq_min_ps 169.4):
set deser_tcq_max 0.380
set deser_tcq_min 0.169

proc bits {name low count} {
  set names {}
  for {set k $low} {$k < $low + $count} {incr k} { lappend names "$name\[$k\]" }
  return $names
}

for {set i 0} {$i < $lanes} {incr i} {
  set words [get_ports [concat [bits rx_qe [expr {4*$i}] 4] [bits rx_qo [expr {4*$i}] 4] \
                               [bits rx_qee $i 1] [bits rx_qoe $i 1]]]
  set_input_delay -max $deser_tcq_max -clock ck200_$i $words
  set_input_delay -min $deser_tcq_min -clock ck200_$i $words
}

# ---- lane codes (ck200) ------------------------------------------------------------
# dxc_code_xfer launches the codes on the lane's ck200; they are static between
# transfers except the delay code, which steps once a ck200 cycle and must have
# settled at the lane within that cycle. Every register on ck200 lies inside a lane, so
# these count from the port.
for {set i 0} {$i < $lanes} {incr i} {
  set codes [get_ports [concat \
    [bits boost [expr {3*$i}] 3] [bits cal $i 1] [bits tap_s $i 1] [bits lvl_se $i 1] \
    [bits lvl_so $i 1] [bits wgt [expr {6*$i}] 6] [bits tap [expr {6*$i}] 6] \
    [bits trim_de [expr {6*$i}] 6] [bits trim_ee [expr {6*$i}] 6] \
    [bits trim_do [expr {6*$i}] 6] [bits trim_eo [expr {6*$i}] 6] \
    [bits dly [expr {7*$i}] 7] [bits lvl [expr {8*$i}] 8]]]
  set_output_delay [expr {0.2 * $ck200_period}] -clock ck200_$i $codes
}

# ---- derate: 5 % on every cell and net, both corners --------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
