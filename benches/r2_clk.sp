r2_clk: clk_rx's pad-facing pair and tail in saturation on both channels' clock
* ============================================================================
* r2_clk -- clk_rx headroom and duty on the clock lane of either channel (R2)
* ============================================================================
* Two clock lanes wired as lane/clock_lane.sp and benches/lanelib.py wire them (bench_src,
* tx_mux2, tx_drv, 150 fF pads, the channel's clock conductor, rx_term, clk_rx, 100 fF of
* clk fan-out), one on chan_short and one on chan_long. clk_rx's input is AC-coupled, so its
* gates follow the pad's swing about its own mean; the short channel's is the larger
* (about +-0.29 V at fast against +-0.19 V). The clock starts at 1 ns from an idle pad.
* Headroom is read over two periods from 12.5 ns, coupling settled, which hold the pad's
* low and high levels and both edges:
*   worst_vds_minus_vdsat_mv   least Vds - vdss (PSP) of xm1, xm2, xmt1, either lane
*   pad_up_mv, pad_dn_mv       short channel: pad maximum and minimum about its mean
*   pad_long_up_mv, _dn_mv     the same on the long channel
*   settle_ns                  from the clock's start until every later ck high time is
*                              within 2 ps of the twelfth one, worse lane
*   duty_rx_short_ps, _long_ps clk_rx's own duty error on each lane: |ck high time - the
*                              pad's high time about its mean|, two periods from 13.75 ns
.include cells/tx_mux2.sp
.include cells/tx_drv.sp
.include cells/rx_term.sp
.include cells/clk_rx.sp
.include lane/clock_lane.sp
.include channel/chan_short.sp
.include channel/chan_long.sp
.include lane/bench_src.sp

* ---- supplies and the TX half-rate clock, through bench_src as in lanelib ---------------
* the pulses lead by lanelib's SRC_DELAY, so ck reaches each tx_mux2 at about 1 ns
vtx    vtx    0     {vdd}
vrx    vrx    0     {vdd}
vbench vbench 0     {vdd}
vtck   p_tck  0     pulse(0     {vdd} 0.92n 20p 20p 605p 1250p)
vtckb  p_tckb 0     pulse({vdd} 0     0.92n 20p 20p 605p 1250p)
xbsck  p_tck  tcks  vbench 0 bench_src
xbsckb p_tckb tckbs vbench 0 bench_src
xblck  p_tck  tckl  vbench 0 bench_src
xblckb p_tckb tckbl vbench 0 bench_src
* ---- short channel ----------------------------------------------------------------------
xctxs  tcks   tckbs cps  vtx 0 clock_tx
ccps   cps    0     150f                            $ pad and ESD
xchs   cps    cprs  0    chan_short_clk
ccprs  cprs   0     150f
xcrxs  cprs   clks  vrx  0   clock_rx
cclks  clks   0     100f                            $ other lanes' dly_line inputs, spine
* ---- long channel -----------------------------------------------------------------------
xctxl  tckl   tckbl cpl  vtx 0 clock_tx
ccpl   cpl    0     150f
xchl   cpl    cprl  0    chan_long_clk
ccprl  cprl   0     150f
xcrxl  cprl   clkl  vrx  0   clock_rx
cclkl  clkl   0     100f
* the idle pad sits at its own mean, clk_rx's balance point: its output latch starts in
* one state (lanelib's CLOCK_START)
.ic v(xcrxs.xcrx.a)=0 v(xcrxl.xcrx.a)=0
.options rshunt=1e12

.control
set num_threads=1
save v(cprs) v(cprl) v(clks) v(clkl)
+ @n.xcrxs.xcrx.xm1.nsg13_lv_nmos[vds]  @n.xcrxs.xcrx.xm1.nsg13_lv_nmos[vdss]
+ @n.xcrxs.xcrx.xm2.nsg13_lv_nmos[vds]  @n.xcrxs.xcrx.xm2.nsg13_lv_nmos[vdss]
+ @n.xcrxs.xcrx.xmt1.nsg13_lv_nmos[vds] @n.xcrxs.xcrx.xmt1.nsg13_lv_nmos[vdss]
+ @n.xcrxl.xcrx.xm1.nsg13_lv_nmos[vds]  @n.xcrxl.xcrx.xm1.nsg13_lv_nmos[vdss]
+ @n.xcrxl.xcrx.xm2.nsg13_lv_nmos[vds]  @n.xcrxl.xcrx.xm2.nsg13_lv_nmos[vdss]
+ @n.xcrxl.xcrx.xmt1.nsg13_lv_nmos[vds] @n.xcrxl.xcrx.xmt1.nsg13_lv_nmos[vdss]
tran 2p 18n
let half = @vrx[dc]/2
* ---- headroom over two settled periods ----------------------------------------------
let s1 = (@n.xcrxs.xcrx.xm1.nsg13_lv_nmos[vds] - @n.xcrxs.xcrx.xm1.nsg13_lv_nmos[vdss]) * 1000
let s2 = (@n.xcrxs.xcrx.xm2.nsg13_lv_nmos[vds] - @n.xcrxs.xcrx.xm2.nsg13_lv_nmos[vdss]) * 1000
let st = (@n.xcrxs.xcrx.xmt1.nsg13_lv_nmos[vds] - @n.xcrxs.xcrx.xmt1.nsg13_lv_nmos[vdss]) * 1000
let l1 = (@n.xcrxl.xcrx.xm1.nsg13_lv_nmos[vds] - @n.xcrxl.xcrx.xm1.nsg13_lv_nmos[vdss]) * 1000
let l2 = (@n.xcrxl.xcrx.xm2.nsg13_lv_nmos[vds] - @n.xcrxl.xcrx.xm2.nsg13_lv_nmos[vdss]) * 1000
let lt = (@n.xcrxl.xcrx.xmt1.nsg13_lv_nmos[vds] - @n.xcrxl.xcrx.xmt1.nsg13_lv_nmos[vdss]) * 1000
meas tran s1min min s1 from=12.5n to=15n
meas tran s2min min s2 from=12.5n to=15n
meas tran stmin min st from=12.5n to=15n
meas tran l1min min l1 from=12.5n to=15n
meas tran l2min min l2 from=12.5n to=15n
meas tran ltmin min lt from=12.5n to=15n
* ---- the pads' excursion about their mean ---------------------------------------------
meas tran psmax max v(cprs) from=12.5n to=15n
meas tran psmin min v(cprs) from=12.5n to=15n
meas tran psavg avg v(cprs) from=12.5n to=15n
meas tran plmax max v(cprl) from=12.5n to=15n
meas tran plmin min v(cprl) from=12.5n to=15n
meas tran plavg avg v(cprl) from=12.5n to=15n
* ---- clk_rx's own duty error: ck's high time against the pad's, about its mean -------
meas tran pr1 when v(cprs)=$&psavg rise=1 td=13.75n
meas tran pf1 when v(cprs)=$&psavg fall=1 td=$&pr1
meas tran pr2 when v(cprs)=$&psavg rise=1 td=$&pf1
meas tran pf2 when v(cprs)=$&psavg fall=1 td=$&pr2
meas tran qr1 when v(cprl)=$&plavg rise=1 td=13.75n
meas tran qf1 when v(cprl)=$&plavg fall=1 td=$&qr1
meas tran qr2 when v(cprl)=$&plavg rise=1 td=$&qf1
meas tran qf2 when v(cprl)=$&plavg fall=1 td=$&qr2
meas tran cr1 when v(clks)=$&half rise=1 td=13.75n
meas tran cf1 when v(clks)=$&half fall=1 td=$&cr1
meas tran cr2 when v(clks)=$&half rise=1 td=$&cf1
meas tran cf2 when v(clks)=$&half fall=1 td=$&cr2
meas tran dr1 when v(clkl)=$&half rise=1 td=13.75n
meas tran df1 when v(clkl)=$&half fall=1 td=$&dr1
meas tran dr2 when v(clkl)=$&half rise=1 td=$&df1
meas tran df2 when v(clkl)=$&half fall=1 td=$&dr2
let hps = ((pf1 - pr1) + (pf2 - pr2)) / 2 * 1e12
let hpl = ((qf1 - qr1) + (qf2 - qr2)) / 2 * 1e12
let hcs = ((cf1 - cr1) + (cf2 - cr2)) / 2 * 1e12
let hcl = ((df1 - dr1) + (df2 - dr2)) / 2 * 1e12
echo "high times (ps): short pad $&hps ck $&hcs; long pad $&hpl ck $&hcl"
* ---- settling: the ck high time that starts in each period from the clock's start -----
let hs = vector(12)
let hl = vector(12)
let k = 0
let tk = 0
while k < 12
  let tk = 1e-9 + k * 1.25e-9
  meas tran rs when v(clks)=$&half rise=1 td=$&tk
  meas tran rl when v(clkl)=$&half rise=1 td=$&tk
  meas tran fs when v(clks)=$&half fall=1 td=$&rs
  meas tran fl when v(clkl)=$&half fall=1 td=$&rl
  let hs[k] = (fs - rs) * 1e12
  let hl[k] = (fl - rl) * 1e12
  let k = k + 1
end
echo "ck high times, short (ps): $&hs"
echo "ck high times, long  (ps): $&hl"
let ts = 0
let tl = 0
let k = 0
while k < 12
  if abs(hs[k] - hs[11]) > 2
    let ts = k + 1
  end
  if abs(hl[k] - hl[11]) > 2
    let tl = k + 1
  end
  let k = k + 1
end
let settle_ns = ts * 1.25
if tl > ts
  let settle_ns = tl * 1.25
end
let worst = s1min
if s2min < worst
  let worst = s2min
end
if stmin < worst
  let worst = stmin
end
if l1min < worst
  let worst = l1min
end
if l2min < worst
  let worst = l2min
end
if ltmin < worst
  let worst = ltmin
end
let pad_up_mv = (psmax - psavg) * 1000
let pad_dn_mv = (psavg - psmin) * 1000
let pad_long_up_mv = (plmax - plavg) * 1000
let pad_long_dn_mv = (plavg - plmin) * 1000
echo "short: xm1 $&s1min xm2 $&s2min xmt1 $&stmin mV; long: xm1 $&l1min xm2 $&l2min xmt1 $&ltmin mV"
echo "pad_up_mv = $&pad_up_mv"
echo "pad_dn_mv = $&pad_dn_mv"
echo "pad_long_up_mv = $&pad_long_up_mv"
echo "pad_long_dn_mv = $&pad_long_dn_mv"
echo "settle_ns = $&settle_ns"
let duty_rx_short_ps = abs(hcs - hps)
let duty_rx_long_ps = abs(hcl - hpl)
echo "duty_rx_short_ps = $&duty_rx_short_ps"
echo "duty_rx_long_ps = $&duty_rx_long_ps"
echo "worst_vds_minus_vdsat_mv = $&worst"
.endc
.end
