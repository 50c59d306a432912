bias: bias_gen reference current, supply current and start-up
* xb: bias_gen on a steady vdd; a mirror copy (sg13_lv_nmos W=2u L=0.5u, as a
* lane tail) on ibn, drain held at vdd/2, gives ibias.  ibn also carries 200 fF
* of tail gates.  At 1.5 us its vdd steps up 50 mV in 1 ns: the loop must
* settle without ringing (ibias_step_*).  xs: a second bias_gen whose vdd ramps up from 0 in 100 ns;
* its copy's current must settle to the same value by itself (start-up).
.include cells/bias_gen.sp

vss vss 0 0
vddb vddb 0 pwl(0 {vdd} 1.5u {vdd} 1.501u {vdd+0.05})
xb ibn vddb vss bias_gen
cgl ibn 0 200f
vdc dc 0 {vdd/2}
xcopy dc ibn vss vss sg13_lv_nmos w=2u l=0.5u

vdds vdds 0 pwl(0 0 100n {vdd})
xs ibns vdds vss bias_gen
cgs ibns 0 200f
vdcs dcs 0 {vdd/2}
xcopys dcs ibns vss vss sg13_lv_nmos w=2u l=0.5u

.control
set num_threads=1
op
let ib = -i(vdc)*1e6
let err = (ib - 20)/20*100
let isup = -i(vddb)*1e6
let vibn = v(ibn)
echo "ibias_ua = $&ib"
echo "ibias_err_pct = $&err"
echo "i_supply_ua = $&isup"
echo "v_ibn_v = $&vibn"
set ibop = $&ib
tran 0.2n 3u
meas tran ib0 avg i(vdc) from=1.3u to=1.5u
meas tran ibpk max i(vdc) from=1.5u to=3u
meas tran ibvl min i(vdc) from=1.5u to=3u
meas tran ib1 avg i(vdc) from=2.8u to=3u
meas tran ibend avg i(vdcs) from=2.5u to=3u
meas tran ibmin min i(vdcs) from=2.5u to=3u
meas tran ibmax max i(vdcs) from=2.5u to=3u
let sdc = abs((ib0 - ib1)/ib0)*100
let sov = (ib0 - ibvl)*1e6
let sun = (ibpk - ib1)*1e6
echo "ibias_step_dc_pct = $&sdc"
echo "ibias_step_peak_up_ua = $&sov"
echo "ibias_step_peak_dn_ua = $&sun"
let ibe = -ibend*1e6
let rip = (ibmax - ibmin)*1e6
let dstart = abs(ibe - $ibop)/$ibop*100
echo "ibias_after_startup_ua = $&ibe"
echo "startup_dev_pct = $&dstart"
echo "ibias_ripple_ua = $&rip"
let l90 = 0.9*ibend
meas tran tst when i(vdcs)=$&l90 fall=1
let tns = tst*1e9
echo "t_start_ns = $&tns"
.endc
.end
