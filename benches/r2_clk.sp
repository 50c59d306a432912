r2_clk: saturation margin of clk_rx's pad-facing pair (design review R2)
* clk_rx's input pair is AC-coupled (cells/clk_rx.sp): its gates sit at 0.7 vdd whatever
* the pad's DC level, and the clock's swing reaches them through the 0.49 pF coupling cap
* (time constant 2 ns). So the pad, terminated at vdd/2, steps to vdd/2 - 0.2 V and then
* to vdd/2 + 0.2 V (the pad's low and high levels), and Vds - Vdsat of the pair (xm1,
* xm2) and its tail (xmt1) is read 100 ps after each step, before the coupling recovers.
* Vdsat is the PSP operating-point value vdss, saved during the transient.
* Prints worst_vds_minus_vdsat_mv over those devices and both levels.
.include cells/clk_rx.sp

vdd  vdd  0 {vdd}
vpad pad  0 pwl(0 {vdd/2} 1n {vdd/2} 1.02n {vdd/2-0.2} 3n {vdd/2-0.2} 3.02n {vdd/2+0.2})
xr pad ck vdd 0 clk_rx
cl ck 0 20f
* the receiver's cross-coupled output pair starts in one latched state (its operating
* point with a DC pad sits on its balance point), released at t = 0
.ic v(xr.a)=0
.options rshunt=1e12

.control
set num_threads=1
save @n.xr.xm1.nsg13_lv_nmos[vds] @n.xr.xm1.nsg13_lv_nmos[vdss] @n.xr.xm2.nsg13_lv_nmos[vds]
+ @n.xr.xm2.nsg13_lv_nmos[vdss] @n.xr.xmt1.nsg13_lv_nmos[vds] @n.xr.xmt1.nsg13_lv_nmos[vdss] v(pad)
tran 5p 3.2n
let m1 = (@n.xr.xm1.nsg13_lv_nmos[vds] - @n.xr.xm1.nsg13_lv_nmos[vdss]) * 1000
let m2 = (@n.xr.xm2.nsg13_lv_nmos[vds] - @n.xr.xm2.nsg13_lv_nmos[vdss]) * 1000
let mt = (@n.xr.xmt1.nsg13_lv_nmos[vds] - @n.xr.xmt1.nsg13_lv_nmos[vdss]) * 1000
meas tran m1lo find m1 at=1.12n
meas tran m2lo find m2 at=1.12n
meas tran mtlo find mt at=1.12n
meas tran m1hi find m1 at=3.12n
meas tran m2hi find m2 at=3.12n
meas tran mthi find mt at=3.12n
let worst = m1lo
if m2lo < worst
  let worst = m2lo
end
if mtlo < worst
  let worst = mtlo
end
if m1hi < worst
  let worst = m1hi
end
if m2hi < worst
  let worst = m2hi
end
if mthi < worst
  let worst = mthi
end
echo "pad low: xm1 $&m1lo xm2 $&m2lo xmt1 $&mtlo (mV); pad high: xm1 $&m1hi xm2 $&m2hi xmt1 $&mthi"
echo "worst_vds_minus_vdsat_mv = $&worst"
.endc
.end
