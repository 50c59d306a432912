* ============================================================================
* trim -- thr_trim's DC trim transfer beside thr_dac's
* ============================================================================
* Both DACs take the same code lines, swept as the offset-binary word w = {~t5,t4..t0}
* (32 = code 0); thr_dac's level is 0. LSBs are end-point LSBs, (th(+31) - th(-32)) / 63.
* Prints: monotonic (1 if thr_trim's thp - thn rises at every one of the 63 steps),
* step_min_lsb, lsb_mv, dac_lsb_mv, lsb_match_pct (thr_trim's LSB against thr_dac's),
* cm_m32_v, cm_0_v, cm_p31_v, cm_span_mv (over all codes), dac_cm_0_v, cm_dac_mv (worst
* |CM - thr_dac's CM| over all codes), idd_ua, dac_idd_ua (supply at code 0).
.include cells/thr_trim.sp
.include cells/thr_dac.sp
vdd   vdd  0 {vdd}
vss   vss  0 0
vdt   vdd  vdt 0
vdl   vdd  vdl 0

* ---- code lines ---------------------------------------------------------------
vo    wo 0 dc 32
bt5   t5 0 v = {vdd}*(1 - floor((v(wo) + 0.5)/32))
bt4   t4 0 v = {vdd}*(floor((v(wo) + 0.5)/16) - 2*floor((v(wo) + 0.5)/32))
bt3   t3 0 v = {vdd}*(floor((v(wo) + 0.5)/8) - 2*floor((v(wo) + 0.5)/16))
bt2   t2 0 v = {vdd}*(floor((v(wo) + 0.5)/4) - 2*floor((v(wo) + 0.5)/8))
bt1   t1 0 v = {vdd}*(floor((v(wo) + 0.5)/2) - 2*floor((v(wo) + 0.5)/4))
bt0   t0 0 v = {vdd}*(floor((v(wo) + 0.5)/1) - 2*floor((v(wo) + 0.5)/2))

* ---- the two DACs -------------------------------------------------------------
xtrim t5 t4 t3 t2 t1 t0 thp thn vdt vss thr_trim
xdac  t5 t4 t3 t2 t1 t0 vss vss vss vss vss vss vss vss vss dp dn vdl vss thr_dac

* thr_dac's operating points need gmin stepping, so itl2=10 sends each sweep point to it
.nodeset v(xdac.nb)=0.2 v(xdac.nbt)=0.18 v(xdac.vc)=0.45 v(xdac.pg)=0.55 v(xdac.g)=0.7
.options itl2=10
.control
set num_threads=1
dc vo 0 63 1
let d   = v(thp) - v(thn)
let dd  = v(dp) - v(dn)
let cm  = (v(thp) + v(thn))/2
let dcm = (v(dp) + v(dn))/2
let lsb  = (d[63] - d[0])/63
let dlsb = (dd[63] - dd[0])/63
let st = (d[1,63] - d[0,62])/lsb
let monotonic = (vecmin(st) gt 0)*(lsb gt 0)
let step_min_lsb = vecmin(st)
let lsb_mv = lsb*1e3
let dac_lsb_mv = dlsb*1e3
let lsb_match_pct = (lsb/dlsb - 1)*100
let cm_m32_v = cm[0]
let cm_0_v = cm[32]
let cm_p31_v = cm[63]
let cm_span_mv = (vecmax(cm) - vecmin(cm))*1e3
let dac_cm_0_v = dcm[32]
let cm_dac_mv = vecmax(abs(cm - dcm))*1e3
let idd_ua = vdt#branch[32]*1e6
let dac_idd_ua = vdl#branch[32]*1e6
echo "monotonic = $&monotonic"
echo "step_min_lsb = $&step_min_lsb"
echo "lsb_mv = $&lsb_mv"
echo "dac_lsb_mv = $&dac_lsb_mv"
echo "lsb_match_pct = $&lsb_match_pct"
echo "cm_m32_v = $&cm_m32_v"
echo "cm_0_v = $&cm_0_v"
echo "cm_p31_v = $&cm_p31_v"
echo "cm_span_mv = $&cm_span_mv"
echo "dac_cm_0_v = $&dac_cm_0_v"
echo "cm_dac_mv = $&cm_dac_mv"
echo "idd_ua = $&idd_ua"
echo "dac_idd_ua = $&dac_idd_ua"
.endc
.end
