# ============================================================================
# dubxcan_logic.sdc -- the logic's clocks as the silicon has them, 100 MHz
# ============================================================================
current_design dubxcan_logic

# ---- clocks -----------------------------------------------------------------
# clk: the clock lane's own /8 (100 MHz), taken before the lanes' delay lines
# ck200[i]: lane i's /4 of its delayed ck (200 MHz); its phase against clk follows
#           that lane's delay code (0..1418 ps), so each is its own domain
set clk_period   10.0
set ck200_period  5.0
create_clock -name clk -period $clk_period [get_ports clk]
for {set i 0} {$i < 8} {incr i} {
  create_clock -name ck200_$i -period $ck200_period [get_ports "ck200\[$i\]"]
}
set_clock_uncertainty 0.10 [all_clocks]

# ---- crossings ---------------------------------------------------------------
# Paths between clk and a lane's ck200 are meant to pass only the lane's async FIFO (Gray
# pointers, two-flop synchronisers), its reset synchroniser or its code transfer
# (request/acknowledge through dxc_sync): no phase relation to time against. Not yet
# checked on the netlist; paths between two lanes' ck200, if any, are timed as synchronous.
# The pointers and the transferred codes must still arrive within one ck200 period, so
# that a synchroniser never sees two of their bits from different words.
# (a max delay in place of the clock relation; hold has no meaning across them)
for {set i 0} {$i < 8} {incr i} {
  set_max_delay $ck200_period -from [get_clocks clk] -to [get_clocks ck200_$i]
  set_max_delay $ck200_period -from [get_clocks ck200_$i] -to [get_clocks clk]
  set_false_path -hold -from [get_clocks clk] -to [get_clocks ck200_$i]
  set_false_path -hold -from [get_clocks ck200_$i] -to [get_clocks clk]
}

# ---- ports -------------------------------------------------------------------
# APB and irq: the host's 100 MHz bus, 20 % of the period each side
# rx_q*: the deserialisers' words, loaded on ck200's rising edge (cells/deser4.sp),
#        held a whole ck200 period
# codes out: static to the lane's pins between transfers; the lane's own ck200 side
set apb_in  [get_ports {rst_n psel penable pwrite paddr* pwdata*}]
set_input_delay  [expr 0.2 * $clk_period] -clock clk $apb_in
set_output_delay [expr 0.2 * $clk_period] -clock clk [get_ports {prdata* pready pslverr irq tx_word*}]
proc bits {name lo n} {
  set out {}
  for {set k $lo} {$k < $lo + $n} {incr k} { lappend out "$name\[$k\]" }
  return $out
}
for {set i 0} {$i < 8} {incr i} {
  set q [concat [bits rx_qe [expr 4*$i] 4] [bits rx_qo [expr 4*$i] 4] [bits rx_qee $i 1] [bits rx_qoe $i 1]]
  set_input_delay [expr 0.3 * $ck200_period] -clock ck200_$i [get_ports $q]
  set c [concat [bits boost [expr 3*$i] 3] [bits cal $i 1] [bits tap_s $i 1] [bits lvl_se $i 1] \
                [bits lvl_so $i 1] [bits wgt [expr 6*$i] 6] [bits tap [expr 6*$i] 6] \
                [bits trim_de [expr 6*$i] 6] [bits trim_ee [expr 6*$i] 6] [bits trim_do [expr 6*$i] 6] \
                [bits trim_eo [expr 6*$i] 6] [bits dly [expr 7*$i] 7] [bits lvl [expr 8*$i] 8]]
  set_output_delay [expr 0.2 * $ck200_period] -clock ck200_$i [get_ports $c]
}

# ---- derate: 5 % on every cell and net, both corners --------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
