slicer bench: t_cq, hold, threshold DAC LSBs, full scale and monotonicity
* ============================================================================
* slicer bench -- one slicer with its thr_dac, at the tool's corner
* ============================================================================
* Prints:
*   tcq_ps           worst t_cq over both q edges, 10 mV differential input (+-10 mV
*                    pattern at trim code 0, level 0), from ck at 50 % to q at 50 %
*   hold_ok          1 if q - qb stays within 20 % of the rails from 350 ps after each
*                    sampling edge to 100 ps after the next one, over 7 periods that
*                    include repeated bits (q held through the precharge half)
*   trim_lsb_mv      input-referred, (th(+31) - th(-32)) / 63, thresholds found at the
*                    slicer by a 12-step bisection of the differential input (the
*                    second decision of each step, edges at 1.0 and 2.25 ns, q read
*                    at 2.75 ns; the first decision after an operating point reads
*                    lower at code 0: the slicer's kickback on thp/thn)
*   level_lsb_mv     input-referred, (th(level 255) - th(level 0)) / 255, ls = 0
*   level_lsb_neg_mv the same with ls = 1 (negative)
*   level_fs_mv      th(level 255, ls = 0) - th(level 0)
*   level_fs_neg_mv  th(level 255, ls = 1) - th(level 0)
*   trim_monotonic   1 if thp - thn rises at every one of the 63 trim steps (DC sweep of
*                    the offset-binary trim word) AND the input-referred threshold rises
*                    across the major carry (-1 -> 0)
*   level_monotonic  1 if thp - thn rises at every one of the 255 level steps with ls = 0
*                    and falls at every step with ls = 1 (DC sweeps) AND the input-
*                    referred threshold rises across the major carry (127 -> 128)
*   trim_dnl_min_lsb, level_dnl_min_lsb  the smallest DC step of each, in nominal LSBs
*                    (trim 1.5 mV, level 2.4 mV: cells/thr_dac.sp)
*   th_code0_mv      input-referred threshold at trim 0, level 0 (the systematic offset)
*   search_ok        1 if every bisection ended inside its window
* The slicer maps thp - thn to its input-referred threshold through its threshold pair,
* a monotonic map, so DC monotonicity of thp - thn at every code plus the input-referred
* carries stands for input-referred monotonicity; the input-referred thresholds of all
* 320 codes are not searched (about 5000 transients).
* Codes come from three words (trim vo in offset binary, 32 = code 0; level vlw; sign
* vls) through ideal bit sources, so the DC transfer is three sweeps, each point starting
* from the last. This DAC's operating points need gmin stepping (Newton alone does not
* converge), so itl2=10 goes to it at once: 576 separate operating points took 10 minutes
* at slow_cold, the sweeps about 3. The latch holds q = 0 at each operating point (.ic):
* its memory of the last decision (about +-3.5 mV) then acts the same in every search step.

.include cells/slicer.sp
.include cells/thr_dac.sp
vdd vdd 0 {vdd}
vss vss 0 0
* differential input: DC part vdn (searched) plus an enabled +-10 mV pattern
vdn dn 0 dc 0
ven en 0 dc 1
vpat pn 0 pwl(0 0.01 1.880n 0.010 1.900n 0.010 3.130n 0.010 3.150n -0.010 4.380n -0.010 4.400n -0.010 5.630n -0.010 5.650n 0.010 6.880n 0.010 6.900n -0.010 8.130n -0.010 8.150n 0.010 9.380n 0.010 9.400n -0.010)
bip inp 0 v = 0.75 + 0.5*(v(dn) + v(en)*v(pn))
bin inn 0 v = 0.75 - 0.5*(v(dn) + v(en)*v(pn))
* clock: 800 MHz, 30 ps edges, rising 50 % crossings at t_k = 1.0 ns + k*1.25 ns
vck ck 0 pulse(0 {vdd} 0.985n 30p 30p 595p 1.25n)
* codes: trim word vo (offset binary), level word vlw, sign vls (0 or vdd)
vo  wo 0 dc 32
vlw wl 0 dc 0
vls ls 0 dc 0
bt5 t5 0 v = {vdd}*(1 - floor((v(wo) + 0.5)/32))
bt4 t4 0 v = {vdd}*(floor((v(wo) + 0.5)/16) - 2*floor((v(wo) + 0.5)/32))
bt3 t3 0 v = {vdd}*(floor((v(wo) + 0.5)/8) - 2*floor((v(wo) + 0.5)/16))
bt2 t2 0 v = {vdd}*(floor((v(wo) + 0.5)/4) - 2*floor((v(wo) + 0.5)/8))
bt1 t1 0 v = {vdd}*(floor((v(wo) + 0.5)/2) - 2*floor((v(wo) + 0.5)/4))
bt0 t0 0 v = {vdd}*(floor((v(wo) + 0.5)/1) - 2*floor((v(wo) + 0.5)/2))
bl7 l7 0 v = {vdd}*(floor((v(wl) + 0.5)/128) - 2*floor((v(wl) + 0.5)/256))
bl6 l6 0 v = {vdd}*(floor((v(wl) + 0.5)/64) - 2*floor((v(wl) + 0.5)/128))
bl5 l5 0 v = {vdd}*(floor((v(wl) + 0.5)/32) - 2*floor((v(wl) + 0.5)/64))
bl4 l4 0 v = {vdd}*(floor((v(wl) + 0.5)/16) - 2*floor((v(wl) + 0.5)/32))
bl3 l3 0 v = {vdd}*(floor((v(wl) + 0.5)/8) - 2*floor((v(wl) + 0.5)/16))
bl2 l2 0 v = {vdd}*(floor((v(wl) + 0.5)/4) - 2*floor((v(wl) + 0.5)/8))
bl1 l1 0 v = {vdd}*(floor((v(wl) + 0.5)/2) - 2*floor((v(wl) + 0.5)/4))
bl0 l0 0 v = {vdd}*(floor((v(wl) + 0.5)/1) - 2*floor((v(wl) + 0.5)/2))
xdac t5 t4 t3 t2 t1 t0 l7 l6 l5 l4 l3 l2 l1 l0 ls thp thn vdd vss thr_dac
xs inp inn thp thn ck q qb vdd vss slicer
* next stage: deser4 input and dfe_tap gate, about 2 fF each side
cq q 0 2f
cqb qb 0 2f
* operating-point guesses: the latch is bistable, and the DAC's loops are slow to find
.nodeset v(q)=0 v(qb)=1.2 v(xdac.nb)=0.2 v(xdac.nbt)=0.18 v(xdac.vc)=0.45 v(xdac.pg)=0.55 v(xdac.g)=0.7
.options itl2=10
.ic v(q)=0
.control
set num_threads=1
op
set vsv = "$&v(vdd)"
setplot const
destroy all
let vs = $vsv
let vh = vs/2
set vhs = "$&vh"
* ---- t_cq and hold: trim 0, level 0 (all codes 0 as set) ----
tran 1p 11n
meas tran ck2 when v(ck)=$vhs rise=1 td=3.400n
meas tran qx2 when v(q)=$vhs fall=1 td=3.450n
let tq2 = (qx2 - ck2)*1e12
meas tran ck4 when v(ck)=$vhs rise=1 td=5.900n
meas tran qx4 when v(q)=$vhs rise=1 td=5.950n
let tq4 = (qx4 - ck4)*1e12
meas tran ck5 when v(ck)=$vhs rise=1 td=7.150n
meas tran qx5 when v(q)=$vhs fall=1 td=7.200n
let tq5 = (qx5 - ck5)*1e12
meas tran ck6 when v(ck)=$vhs rise=1 td=8.400n
meas tran qx6 when v(q)=$vhs rise=1 td=8.450n
let tq6 = (qx6 - ck6)*1e12
meas tran ck7 when v(ck)=$vhs rise=1 td=9.650n
meas tran qx7 when v(q)=$vhs fall=1 td=9.700n
let tq7 = (qx7 - ck7)*1e12
let tcq = tq2
if tq4 > tcq
  let tcq = tq4
end
if tq5 > tcq
  let tcq = tq5
end
if tq6 > tcq
  let tcq = tq6
end
if tq7 > tcq
  let tcq = tq7
end
let dq = v(q) - v(qb)
let hold = 1
meas tran hw0 min dq from=1.350n to=2.350n
if hw0 < 0.6*vs
  let hold = 0
end
meas tran hw1 min dq from=2.600n to=3.600n
if hw1 < 0.6*vs
  let hold = 0
end
meas tran hw2 max dq from=3.850n to=4.850n
if hw2 > -0.6*vs
  let hold = 0
end
meas tran hw3 max dq from=5.100n to=6.100n
if hw3 > -0.6*vs
  let hold = 0
end
meas tran hw4 min dq from=6.350n to=7.350n
if hw4 < 0.6*vs
  let hold = 0
end
meas tran hw5 max dq from=7.600n to=8.600n
if hw5 > -0.6*vs
  let hold = 0
end
meas tran hw6 min dq from=8.850n to=9.850n
if hw6 < 0.6*vs
  let hold = 0
end
set tcqs = "$&tcq"
set holds = "$&hold"
setplot const
destroy all
let tcq_ps = $tcqs
let hold_ok = $holds
* ---- input-referred thresholds: 12-step bisection per case, pattern off ----
alter ven = 0
* cases: offset-binary trim o (32 = code 0), level l, sign s
compose cso values 0 63 32 32 32 31 32 32
compose csl values 0 0 0 255 255 0 127 128
compose css values 0 0 0 0 1 0 0 0
let th = vector(8)
let sok = 1
let ic = 0
while ic < 8
  let o = cso[ic]
  let l = csl[ic]
  let s = css[ic]
  alter vo = $&o
  alter vlw = $&l
  let bv = vs*s
  alter vls = $&bv
  let nom = ((o - 32)*1.5e-3 + (1 - 2*s)*l*2.4e-3)
  let lo = nom - (0.25*abs(nom) + 8e-3)
  let hi = nom + (0.25*abs(nom) + 8e-3)
  let lo0 = lo
  let hi0 = hi
  let k = 0
  while k < 12
    let mid = (lo + hi)/2
    alter vdn = $&mid
    tran 5p 2.75n
    let qlast = v(q)[length(v(q)) - 1]
    set qs = "$&qlast"
    setplot const
    destroy all
    let qv = $qs
    if qv > vh
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let th[ic] = (lo + hi)/2
  if (th[ic] - lo0) < 1e-4
    let sok = 0
  end
  if (hi0 - th[ic]) < 1e-4
    let sok = 0
  end
  let ic = ic + 1
end
alter vdn = 0
let trim_lsb_mv = (th[1] - th[0])/63*1e3
let level_fs_mv = (th[3] - th[2])*1e3
let level_fs_neg_mv = (th[4] - th[2])*1e3
let level_lsb_mv = level_fs_mv/255
let level_lsb_neg_mv = level_fs_neg_mv/255
let carry_t = th[2] - th[5]
let carry_l = th[7] - th[6]
* ---- DC transfer of thp - thn at every code: three sweeps ----
let tmono = 1
let lmono = 1
let tdmin = 100
let ldmin = 100
alter vo = 32
alter vlw = 0
alter vls = 0
dc vo 0 63 1
let dd = v(thp) - v(thn)
let k = 1
while k < 64
  let stp = (dd[k] - dd[k - 1])/1.5e-3
  if stp < tdmin
    let tdmin = stp
  end
  if stp <= 0
    let tmono = 0
  end
  let k = k + 1
end
set tms = "$&tmono"
set tds = "$&tdmin"
setplot const
destroy all
let tmono = $tms
let tdmin = $tds
alter vo = 32
let s = 0
while s < 2
  let bv = vs*s
  alter vls = $&bv
  dc vlw 0 255 1
  let dd = v(thp) - v(thn)
  let k = 1
  while k < 256
    let stp = (dd[k] - dd[k - 1])*(1 - 2*s)/2.4e-3
    if stp < ldmin
      let ldmin = stp
    end
    if stp <= 0
      let lmono = 0
    end
    let k = k + 1
  end
  set lms = "$&lmono"
  set lds = "$&ldmin"
  setplot const
  destroy all
  let lmono = $lms
  let ldmin = $lds
  let s = s + 1
end
if carry_t <= 0
  let tmono = 0
end
if carry_l <= 0
  let lmono = 0
end
let trim_monotonic = tmono
let level_monotonic = lmono
let trim_dnl_min_lsb = tdmin
let level_dnl_min_lsb = ldmin
let search_ok = sok
let th_code0_mv = th[2]*1e3
echo "tcq_ps = $&tcq_ps"
echo "hold_ok = $&hold_ok"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "level_lsb_mv = $&level_lsb_mv"
echo "level_lsb_neg_mv = $&level_lsb_neg_mv"
echo "level_fs_mv = $&level_fs_mv"
echo "level_fs_neg_mv = $&level_fs_neg_mv"
echo "trim_monotonic = $&trim_monotonic"
echo "level_monotonic = $&level_monotonic"
echo "trim_dnl_min_lsb = $&trim_dnl_min_lsb"
echo "level_dnl_min_lsb = $&level_dnl_min_lsb"
echo "th_code0_mv = $&th_code0_mv"
echo "search_ok = $&search_ok"
.endc
.end
