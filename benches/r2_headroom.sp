r2_headroom: saturation margin of every pad-facing pair (design review R2)
* ============================================================================
* r2_headroom -- saturation margin of every pad-facing pair (design review R2)
* ============================================================================
* Operating points with the pad at vmid - E and vmid + E, E = 0.27 x vdd, the
* long mode's boost code 5, cal = 0. E bounds the receive pad's level at the
* bit centres on either channel with all four neighbours toggling: a 140-bit
* front-end run (chan_short and chan_long, mode codes, tt / slow_cold / fast)
* gave at most 0.262 x vdd at fast on chan_short (0.33 V of 1.26 V), 0.254 x
* vdd at slow_cold, 0.24 x vdd on chan_long; edge overshoot with crosstalk
* reaches 0.31 x vdd for under 100 ps and is not an operating point.
* For each input and tail device: Vds - Vdsat, Vdsat the PSP operating-point
* value vdss, read as @n.<instance path>.nsg13_lv_nmos[vdss] (schematic
* netlists; an extracted netlist renames devices).
* Devices: ctle xm1 xm2 (inputs) xmt1 xmt2 (tails); xt_shape's first stage
* (the pad-facing pair) xm1 xm2 xmt1 xmt2. xt_shape's second stage (common
* gate xmg1 xmg2, cascoded tails xmt5 xmt3 and xmt6 xmt4, fed through the
* series cap) is reported apart as xt_stage2_min_mv. clk_rx has its own bench
* (r2_clk). Each of xt_shape's stage-2 tails is read as a cascode, from the PSP
* operating point: rout = ro3 + ro5 + (gm5 + gmb5) ro5 ro3.
* Prints:
*   worst_vds_minus_vdsat_mv  the least margin over those devices and levels
*   ctle_min_mv, xt_min_mv    the same per cell
*   xt_stage2_min_mv          xt_shape's second stage
*   xt_tail_rout_kohm         least output resistance of xt_shape's two stage-2
*                             tails over both pad levels (design review D1)
*   excursion_v               E at this corner
* and names the worst device in an echo line without '='.
.include cells/ctle.sp
.include cells/xt_shape.sp

vdd  vdd  0 {vdd}
iref vdd  ibn 20u
xmref ibn ibn 0 0 sg13_lv_nmos w=2u l=0.5u
vmid vm   0 {vdd/2}
vpad pad  0 dc {vdd/2}
vb2  b2   0 {vdd}
vb1  b1   0 dc 0
vb0  b0   0 {vdd}
vcal cal  0 dc 0
xc  pad vm cop con b2 b1 b0 cal ibn vdd 0 ctle
clcp cop 0 40f
clcn con 0 40f
xx  pad vm xop xon b2 b1 b0 ibn vdd 0 xt_shape
clxp xop 0 40f
clxn xon 0 40f

.control
set num_threads=1
op
let vmv = v(vm)
let exc = 0.27 * v(vdd)
echo "excursion_v = $&exc"
let lo = vmv - exc
let hi = vmv + exc
set lot = "$&lo"
set hit = "$&hi"
set worst = 1000
set wc = 1000
set wx = 1000
set w2 = 1000
set wr = 1e9
set wname = none
foreach lev 1 2
  if $lev = 1
    alter vpad dc = $lot
    set lname = low
  else
    alter vpad dc = $hit
    set lname = high
  end
  op
  let mg = (@n.xc.xm1.nsg13_lv_nmos[vds] - @n.xc.xm1.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xc.xm1: margin_mv $&mg"
  if mg < $wc
    set wc = "$&mg"
  end
  if mg < $worst
    set worst = "$&mg"
    set wname = "xc.xm1 pad $lname"
  end
  let mg = (@n.xc.xm2.nsg13_lv_nmos[vds] - @n.xc.xm2.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xc.xm2: margin_mv $&mg"
  if mg < $wc
    set wc = "$&mg"
  end
  if mg < $worst
    set worst = "$&mg"
    set wname = "xc.xm2 pad $lname"
  end
  let mg = (@n.xc.xmt1.nsg13_lv_nmos[vds] - @n.xc.xmt1.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xc.xmt1: margin_mv $&mg"
  if mg < $wc
    set wc = "$&mg"
  end
  if mg < $worst
    set worst = "$&mg"
    set wname = "xc.xmt1 pad $lname"
  end
  let mg = (@n.xc.xmt2.nsg13_lv_nmos[vds] - @n.xc.xmt2.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xc.xmt2: margin_mv $&mg"
  if mg < $wc
    set wc = "$&mg"
  end
  if mg < $worst
    set worst = "$&mg"
    set wname = "xc.xmt2 pad $lname"
  end
  let mg = (@n.xx.xm1.nsg13_lv_nmos[vds] - @n.xx.xm1.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xx.xm1: margin_mv $&mg"
  if mg < $wx
    set wx = "$&mg"
  end
  if mg < $worst
    set worst = "$&mg"
    set wname = "xx.xm1 pad $lname"
  end
  let mg = (@n.xx.xm2.nsg13_lv_nmos[vds] - @n.xx.xm2.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xx.xm2: margin_mv $&mg"
  if mg < $wx
    set wx = "$&mg"
  end
  if mg < $worst
    set worst = "$&mg"
    set wname = "xx.xm2 pad $lname"
  end
  let mg = (@n.xx.xmt1.nsg13_lv_nmos[vds] - @n.xx.xmt1.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xx.xmt1: margin_mv $&mg"
  if mg < $wx
    set wx = "$&mg"
  end
  if mg < $worst
    set worst = "$&mg"
    set wname = "xx.xmt1 pad $lname"
  end
  let mg = (@n.xx.xmt2.nsg13_lv_nmos[vds] - @n.xx.xmt2.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xx.xmt2: margin_mv $&mg"
  if mg < $wx
    set wx = "$&mg"
  end
  if mg < $worst
    set worst = "$&mg"
    set wname = "xx.xmt2 pad $lname"
  end
  let mg = (@n.xx.xmg1.nsg13_lv_nmos[vds] - @n.xx.xmg1.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xx.xmg1: margin_mv $&mg"
  if mg < $w2
    set w2 = "$&mg"
  end
  let mg = (@n.xx.xmg2.nsg13_lv_nmos[vds] - @n.xx.xmg2.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xx.xmg2: margin_mv $&mg"
  if mg < $w2
    set w2 = "$&mg"
  end
  let mg = (@n.xx.xmt5.nsg13_lv_nmos[vds] - @n.xx.xmt5.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xx.xmt5: margin_mv $&mg"
  if mg < $w2
    set w2 = "$&mg"
  end
  let mg = (@n.xx.xmt6.nsg13_lv_nmos[vds] - @n.xx.xmt6.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xx.xmt6: margin_mv $&mg"
  if mg < $w2
    set w2 = "$&mg"
  end
  let mg = (@n.xx.xmt3.nsg13_lv_nmos[vds] - @n.xx.xmt3.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xx.xmt3: margin_mv $&mg"
  if mg < $w2
    set w2 = "$&mg"
  end
  let mg = (@n.xx.xmt4.nsg13_lv_nmos[vds] - @n.xx.xmt4.nsg13_lv_nmos[vdss]) * 1000
  echo "  pad $lname xx.xmt4: margin_mv $&mg"
  if mg < $w2
    set w2 = "$&mg"
  end
  let roc = 1 / @n.xx.xmt5.nsg13_lv_nmos[gds]
  let rot = 1 / @n.xx.xmt3.nsg13_lv_nmos[gds]
  let rk = (rot + roc + (@n.xx.xmt5.nsg13_lv_nmos[gm] + @n.xx.xmt5.nsg13_lv_nmos[gmb]) * roc * rot) / 1000
  echo "  pad $lname xx.xmt5/xmt3: rout_kohm $&rk"
  if rk < $wr
    set wr = "$&rk"
  end
  let roc = 1 / @n.xx.xmt6.nsg13_lv_nmos[gds]
  let rot = 1 / @n.xx.xmt4.nsg13_lv_nmos[gds]
  let rk = (rot + roc + (@n.xx.xmt6.nsg13_lv_nmos[gm] + @n.xx.xmt6.nsg13_lv_nmos[gmb]) * roc * rot) / 1000
  echo "  pad $lname xx.xmt6/xmt4: rout_kohm $&rk"
  if rk < $wr
    set wr = "$&rk"
  end
end
echo "worst device: $wname"
echo "worst_vds_minus_vdsat_mv = $worst"
echo "ctle_min_mv = $wc"
echo "xt_min_mv = $wx"
echo "xt_stage2_min_mv = $w2"
echo "xt_tail_rout_kohm = $wr"
.endc
.end
