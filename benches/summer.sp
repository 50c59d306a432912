summer with its branches: output CM over codes, tau_out, gain, main cursor, tap range, weight
* One summer with what the lane hangs on it: one dfe_tap on its outputs and two xt_gm on
* its crosstalk nodes, each tail from an idac. ibn as doc/interfaces.md says until
* bias_gen exists: ideal 20 uA into a 2/0.5 um diode. The ctle and xt_shape outputs are
* ideal sources at CM 0.85 V. Each summer output carries two slicer inputs (10 fF each,
* estimate) and 10 fF of route (estimate; the cell carries no wiring, the drawn front
* end's is in its extracted netlist, bench fe_tau).
* Tap idac k = 1, weight idacs k = 2 (cells/idac.sp). Prints:
*   out_cm_v_min/max   output CM over (tap, weight) codes (0,0) (63,0) (0,63) (63,63),
*                      both decisions (DC operating points)
*   tap_mv             h1: half the differential change between the two decisions, tap 63
*   supply_ma_code0/63 the summer's own supply current (its loads carry the branches')
*   gain, gain_bw_ghz  differential small-signal gain at 1 MHz and its -3 dB frequency
*   tau_out_ps         1/(2 pi f-3dB) of the differential output impedance, rout_ohm its
*                      low-frequency value (per side)
*   xt_gain_N          gain from one xt_gm input to the summer output at weight code N;
*   gm_lsb_us          xt_gain_63 / rout / 63; xt_lin_pct the largest departure of the
*                      gain per code from xt_gain_63/63
*   main_mv            half the differential output step for a -0.1 -> +0.1 V input step
*   main_mv_63, main_gain_change_pct  the same step with both weights at code 63 (xt_gm
*                      inputs at their CM, tap at code 0) and its change from code 0
*                      (design review D4); gain_63, gain_change_ss_pct small signal
*   xt_tail_ua_63      one xt_gm's tail current at code 63 (its pair's two drains)
*   xt_delay_ps        group delay from an xt_gm input less the main input's, 400 MHz
*                      to 800 MHz, code 32
*   xt_pair_margin_mv, cascode_margin_mv  Vds - Vdsat of the xt_gm pair and of the
*                      summer's cascode, worst over codes 0 and 63 and the tap's codes
*   cascode_ua_min     the cascodes' least standing current over those codes
*   lin_compression_pct, lin_edge_slope_drop_pct  large-signal gain over +-0.25 V in and
*                      slope between 0.2 and 0.25 V, against the small-signal gain
*   cm_step_dev_mv, cm_overshoot_mv, cm_settle_ns  output CM after a 31 -> 32 weight step
*   xt_compression_100mv_pct  mean xt gain over +-0.1 V in at code 63 against small signal
.include cells/summer.sp
.include cells/xt_gm.sp
.include cells/dfe_tap.sp
.include cells/idac.sp
vdd vdd 0 {vdd}
* the summer's own supply: its loads carry the branches' currents too
vdds vdds 0 {vdd}
iref vdd ibn 20u
xd ibn ibn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* main input: differential vdin (dc and ac) plus a step source for the main cursor
vdin vdin 0 dc 0 ac 0
vstep vstep 0 pwl(0 0 1n 0 1.02n 0.2)
bip inp 0 v = 0.85 + (v(vdin) + v(vstep))/2
bin inn 0 v = 0.85 - (v(vdin) + v(vstep))/2
* crosstalk inputs (both xt_gm share one weight code; left one driven in ac)
vxd vxd 0 dc 0 ac 0
bxp xp 0 v = 0.85 + v(vxd)/2
bxn xn 0 v = 0.85 - v(vxd)/2
vxc xc 0 0.85
* decision into the tap, CMOS
vdsel dsel 0 1
bdp dp 0 v = {vdd}*v(dsel)
bdn dn 0 v = {vdd}*(1 - v(dsel))
* codes: tap and weight, bits made from one swept voltage each
vtc tc 0 0
vwc wc wc0 0
* weight-code step (+1 at 4 ns, set from 31 to 32 below: every bit switches) for the CM loop's settling; idle before 4 ns
vwst wc0 0 pwl(0 0 4n 0 4.05n 1)
bt5 t5 0 v = {vdd}*(floor((v(tc)+0.5)/32) - 2*floor((v(tc)+0.5)/64))
bt4 t4 0 v = {vdd}*(floor((v(tc)+0.5)/16) - 2*floor((v(tc)+0.5)/32))
bt3 t3 0 v = {vdd}*(floor((v(tc)+0.5)/8) - 2*floor((v(tc)+0.5)/16))
bt2 t2 0 v = {vdd}*(floor((v(tc)+0.5)/4) - 2*floor((v(tc)+0.5)/8))
bt1 t1 0 v = {vdd}*(floor((v(tc)+0.5)/2) - 2*floor((v(tc)+0.5)/4))
bt0 t0 0 v = {vdd}*(floor((v(tc)+0.5)/1) - 2*floor((v(tc)+0.5)/2))
bw5 w5 0 v = {vdd}*(floor((v(wc)+0.5)/32) - 2*floor((v(wc)+0.5)/64))
bw4 w4 0 v = {vdd}*(floor((v(wc)+0.5)/16) - 2*floor((v(wc)+0.5)/32))
bw3 w3 0 v = {vdd}*(floor((v(wc)+0.5)/8) - 2*floor((v(wc)+0.5)/16))
bw2 w2 0 v = {vdd}*(floor((v(wc)+0.5)/4) - 2*floor((v(wc)+0.5)/8))
bw1 w1 0 v = {vdd}*(floor((v(wc)+0.5)/2) - 2*floor((v(wc)+0.5)/4))
bw0 w0 0 v = {vdd}*(floor((v(wc)+0.5)/1) - 2*floor((v(wc)+0.5)/2))
* the cells
xs inp inn outp outn xtp xtn ibn vdds 0 summer
xtap dp dn 0 outp outn ttail vdd 0 dfe_tap
xgl xp xn xtp xtn tl vdd 0 xt_gm
xgr xc xc xtp xtn tr vdd 0 xt_gm
xit t5 t4 t3 t2 t1 t0 ibn ttail vdd 0 idac
xil w5 w4 w3 w2 w1 w0 ibn tl vdd 0 idac k=2
xir w5 w4 w3 w2 w1 w0 ibn tr vdd 0 idac k=2
* slicer inputs: two slicers on each output, 10 fF each (estimate), and 10 fF of route
* (the schematic cell has no wiring; the drawn block's is in its extracted netlist)
csp outp 0 30f
csn outn 0 30f
* differential test current into the outputs for the output impedance (ac only)
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0
.control
set num_threads=1
* ---- 1. operating points: output CM and differential output over codes and decisions ----
* codes (tap, weight) = (0,0) (63,0) (0,63) (63,63), decision dp = 0 and 1
set cms = ""
set pms = ""
set cmgs = ""
set icass = ""
foreach tcode 0 63
  foreach wcode 0 63
    foreach dval 0 1
      alter vtc dc = $tcode
      alter vwc dc = $wcode
      alter vdsel dc = $dval
      op
      let cm = (v(outp) + v(outn))/2
      let vd = v(outp) - v(outn)
      set cms = ( $cms "$&cm" )
      set vd_{$tcode}_{$wcode}_{$dval} = "$&vd"
      set cm_{$tcode}_{$wcode}_{$dval} = "$&cm"
      let pm = 1000*(min(v(xtp), v(xtn)) - v(tl) - @n.xgl.xm1.nsg13_lv_nmos[vdss])
      let cmg = 1000*(min(v(outp) - v(xtp) - @n.xs.xcp.nsg13_lv_nmos[vdss], v(outn) - v(xtn) - @n.xs.xcn.nsg13_lv_nmos[vdss]))
      let icas = 1e6*min(@n.xs.xcp.nsg13_lv_nmos[ids], @n.xs.xcn.nsg13_lv_nmos[ids])
      if $wcode = 63
        set pms = ( $pms "$&pm" )
      end
      set cmgs = ( $cmgs "$&cmg" )
      set icass = ( $icass "$&icas" )
      let isup = -1000*vdds#branch
      set is_{$tcode}_{$wcode} = "$&isup"
    end
  end
end
compose cmv values $cms
compose pmv values $pms
compose cmgv values $cmgs
compose icasv values $icass
let xt_pair_margin_mv = vecmin(pmv)
let cascode_margin_mv = vecmin(cmgv)
let cascode_ua_min = vecmin(icasv)
echo "xt_pair_margin_mv = $&xt_pair_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "cascode_ua_min = $&cascode_ua_min"
let out_cm_v_min = vecmin(cmv)
let out_cm_v_max = vecmax(cmv)
* tap range: half the differential step between the two decisions at tap 63, weight 0
let tap_mv = 1000*($vd_63_0_0 - $vd_63_0_1)/2
let tap0_mv = 1000*($vd_0_0_0 - $vd_0_0_1)/2
let off_mv = 1000*$vd_0_0_0
echo "out_cm_v_min = $&out_cm_v_min"
echo "out_cm_v_max = $&out_cm_v_max"
echo "tap_mv = $&tap_mv"
echo "tap0_mv = $&tap0_mv"
echo "offset_mv = $&off_mv"
let supply_ma_code0 = $is_0_0
let supply_ma_code63 = $is_63_63
echo "supply_ma_code0 = $&supply_ma_code0"
echo "supply_ma_code63 = $&supply_ma_code63"
* ---- 2. small-signal gain and its bandwidth, codes 0, decision 0 ----
alter vtc dc = 0
alter vwc dc = 0
alter vdsel dc = 0
alter vdin ac = 1
ac dec 40 1e6 20e9
let hd = abs(v(outp) - v(outn))
let gain = hd[0]
let h3 = gain/sqrt(2)
meas ac f3_gain when hd = h3 fall = 1
let bw_ghz = f3_gain/1e9
echo "gain = $&gain"
set gainv = "$&gain"
echo "gain_bw_ghz = $&bw_ghz"
* the same at weight code 63: both xt_gm tails at full code, their inputs at the CM
alter vwc dc = 63
ac lin 1 1e6 1e6
let gain_63 = abs(v(outp) - v(outn))
let gain_change_ss_pct = 100*abs(gain_63 - $gainv)/$gainv
echo "gain_63 = $&gain_63"
echo "gain_change_ss_pct = $&gain_change_ss_pct"
op
let xt_tail_ua_63 = 1e6*(@n.xgl.xm1.nsg13_lv_nmos[ids] + @n.xgl.xm2.nsg13_lv_nmos[ids])
echo "xt_tail_ua_63 = $&xt_tail_ua_63"
alter vwc dc = 0
* ---- 3. output time constant from the differential output impedance ----
alter vdin ac = 0
alter iop ac = 0.5
alter ion ac = -0.5
ac dec 40 1e6 20e9
let zd = abs(v(outp) - v(outn))
let z0 = zd[0]
let z3 = z0/sqrt(2)
meas ac f3_z when zd = z3 fall = 1
let tau_out_ps = 1e12/(2*pi*f3_z)
let rout_ohm = z0
echo "tau_out_ps = $&tau_out_ps"
echo "rout_ohm = $&rout_ohm"
set rout = "$&rout_ohm"
alter iop ac = 0
alter ion ac = 0
* ---- 4. weight: gain from the left xt_gm input, per code; gm per LSB ----
alter vxd ac = 1
set xgs = ""
foreach wcode 1 4 8 16 32 48 63
  alter vwc dc = $wcode
  ac lin 1 1e6 1e6
  let xg = abs(v(outp) - v(outn))
  let xgn = xg/$wcode
  set xgs = ( $xgs "$&xgn" )
  set xg_{$wcode} = "$&xg"
end
compose xgv values $xgs
let xt_gain_63 = $xg_63
let gm_lsb_us = 1e6*$xg_63/$rout/63
let xt_lin_pct = 100*vecmax(abs(xgv/(xt_gain_63/63) - 1))
let xt_gain_1 = $xg_1
echo "xt_gain_63 = $&xt_gain_63"
echo "xt_gain_1 = $&xt_gain_1"
let xt_gain_8 = $xg_8
let xt_gain_16 = $xg_16
let xt_gain_32 = $xg_32
echo "xt_gain_8 = $&xt_gain_8"
echo "xt_gain_16 = $&xt_gain_16"
echo "xt_gain_32 = $&xt_gain_32"
echo "gm_lsb_us = $&gm_lsb_us"
echo "xt_lin_pct = $&xt_lin_pct"
* delay of the weight path against the main path, code 32
alter vwc dc = 32
ac lin 3 1e6 800e6
let hx = v(outp) - v(outn)
set xplot = $curplot
alter vxd ac = 0
alter vdin ac = 1
ac lin 3 1e6 800e6
let hm = v(outp) - v(outn)
let phr = cph({$xplot}.hx/hm)
let d400 = -1e12*(phr[1] - phr[0])/(2*pi*400e6)
let d800 = -1e12*(phr[2] - phr[0])/(2*pi*800e6)
let xt_delay_ps = (d400 + d800)/2
echo "xt_delay_ps = $&xt_delay_ps"
alter vdin ac = 0
alter vwc dc = 0
* ---- 5. main cursor: +-0.1 V differential input step, codes 0 ----
alter vdin dc = -0.1
tran 2p 3n
let vdo = v(outp) - v(outn)
meas tran v_lo find vdo at = 0.95n
meas tran v_hi find vdo at = 2.95n
let main_mv = 1000*(v_hi - v_lo)/2
let v90 = v_lo + 0.9*(v_hi - v_lo)
meas tran t90 when vdo = v90 rise = 1
let main_t90_ps = (t90 - 1n)*1e12
echo "main_mv = $&main_mv"
echo "main_t90_ps = $&main_t90_ps"
set main0 = "$&main_mv"
* the same step at weight code 63 (design review D4)
alter vwc dc = 63
tran 2p 3n
let vdo = v(outp) - v(outn)
meas tran v_lo63 find vdo at = 0.95n
meas tran v_hi63 find vdo at = 2.95n
let main_mv_63 = 1000*(v_hi63 - v_lo63)/2
let main_gain_change_pct = 100*abs(main_mv_63 - $main0)/$main0
echo "main_mv_63 = $&main_mv_63"
echo "main_gain_change_pct = $&main_gain_change_pct"
alter vwc dc = 0
* ---- 6. linearity: large-signal gain over +-0.25 V differential input ----
alter vdin dc = 0
dc vdin -0.25 0.25 0.01
let vdo = v(outp) - v(outn)
let gl = (vdo[50] - vdo[0])/0.5
let lin_pct = 100*(1 - gl/$gainv)
let gpk = (vdo[50] - vdo[45])/0.05
let lin_edge_pct = 100*(1 - gpk/$gainv)
echo "lin_compression_pct = $&lin_pct"
echo "lin_edge_slope_drop_pct = $&lin_edge_pct"
* ---- 7. CM loop: weight code steps 31 -> 32 at 4 ns (every bit of both weight idacs switches) ----
alter vdin dc = 0
alter vwc dc = 31
tran 10p 60n
let cmt = (v(outp) + v(outn))/2
meas tran cm_before find cmt at = 3.9n
meas tran cm_final find cmt at = 60n
meas tran cm_lo min cmt from = 4n to = 60n
meas tran cm_hi max cmt from = 4n to = 60n
let cm_step_dev_mv = 1000*max(abs(cm_lo - cm_final), abs(cm_hi - cm_final))
let cm_overshoot_mv = 1000*(cm_hi - cm_final)
let cmerr = abs(cmt - cm_final)
let tol = 0.002
meas tran t_settle when cmerr = tol fall = last
let cm_settle_ns = (t_settle - 4n)*1e9
echo "cm_step_dev_mv = $&cm_step_dev_mv"
echo "cm_overshoot_mv = $&cm_overshoot_mv"
echo "cm_settle_ns = $&cm_settle_ns"
* ---- 8. weight input range: xt_gm at code 63, +-0.1 V differential at its input ----
alter vwc dc = 63
dc vxd -0.1 0.1 0.005
let vdo = v(outp) - v(outn)
let gxl = (vdo[40] - vdo[0])/0.2
let gx0 = (vdo[21] - vdo[19])/0.01
let xt_compression_pct = 100*(1 - gxl/gx0)
echo "xt_compression_100mv_pct = $&xt_compression_pct"
.endc
.end
