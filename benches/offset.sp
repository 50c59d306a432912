offset bench: four slicers with their thr_dacs, trim search, residual offset
* One run is one mismatch sample (the tool draws device mismatch from its seed and keeps
* it across the alter/tran steps below). As in calibration (training step 1), each
* slicer's inputs are shorted to the summer CM, 0.75 V, its level is 0, and a binary
* search written here, as the logic runs it, sets its 6-bit trim: offset-binary word
* w = {~t5,t4..t0}, MSB first, a trial bit is kept while the slicer still decides 1 with
* the input shorted (a threshold still below the offset). Each decision is the first
* after an operating point with q = 0, clock edge at 0.1 ns, q read at 0.5 ns (a read at 0.9 ns gave the same
* codes and residuals at fast, two samples) (noise-free, so one
* decision is the 50 % point). Then, at the code found, the residual input-referred
* offset of each slicer is found by an 8-step bisection of its differential input over
* +-12 mV (94 uV resolution; a residual beyond the window prints as 11.95 mV, a fail).
* Prints: offset_mv (the worst |residual| of the four), res1_mv..res4_mv, code1..code4
* (two's complement trim found), trim_in_range (1 if no code ended at a rail).
* Cost: 14 transients of 0.5 ns on four slicers and four DACs.
.include cells/slicer.sp
.include cells/thr_dac.sp
vdd vdd 0 {vdd}
vss vss 0 0
* clock: one rising edge, 50 % at 0.1 ns, 30 ps edges
vck ck 0 pulse(0 {vdd} 0.085n 30p 30p 595p 1.25n)
* slicer 1: differential input source vd1, trim word source vw1 (offset binary)
vd1 d1 0 dc 0
bp1 inp1 0 v = 0.75 + 0.5*v(d1)
bn1 inn1 0 v = 0.75 - 0.5*v(d1)
vw1 w1 0 dc 32
bt5_1 t5_1 0 v = {vdd}*(1 - floor((v(w1) + 0.5)/32))
bt0_1 t0_1 0 v = {vdd}*(floor((v(w1) + 0.5)/1) - 2*floor((v(w1) + 0.5)/2))
bt1_1 t1_1 0 v = {vdd}*(floor((v(w1) + 0.5)/2) - 2*floor((v(w1) + 0.5)/4))
bt2_1 t2_1 0 v = {vdd}*(floor((v(w1) + 0.5)/4) - 2*floor((v(w1) + 0.5)/8))
bt3_1 t3_1 0 v = {vdd}*(floor((v(w1) + 0.5)/8) - 2*floor((v(w1) + 0.5)/16))
bt4_1 t4_1 0 v = {vdd}*(floor((v(w1) + 0.5)/16) - 2*floor((v(w1) + 0.5)/32))
xdac1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 vss vss vss vss vss vss vss vss vss thp1 thn1 vdd vss thr_dac
xs1 inp1 inn1 thp1 thn1 ck q1 qb1 vdd vss slicer
cq1 q1 0 2f
cqb1 qb1 0 2f
.nodeset v(q1)=0 v(qb1)=1.2 v(xdac1.nb)=0.2 v(xdac1.nbt)=0.18 v(xdac1.vc)=0.45 v(xdac1.pg)=0.55 v(xdac1.g)=0.7
* slicer 2: differential input source vd2, trim word source vw2 (offset binary)
vd2 d2 0 dc 0
bp2 inp2 0 v = 0.75 + 0.5*v(d2)
bn2 inn2 0 v = 0.75 - 0.5*v(d2)
vw2 w2 0 dc 32
bt5_2 t5_2 0 v = {vdd}*(1 - floor((v(w2) + 0.5)/32))
bt0_2 t0_2 0 v = {vdd}*(floor((v(w2) + 0.5)/1) - 2*floor((v(w2) + 0.5)/2))
bt1_2 t1_2 0 v = {vdd}*(floor((v(w2) + 0.5)/2) - 2*floor((v(w2) + 0.5)/4))
bt2_2 t2_2 0 v = {vdd}*(floor((v(w2) + 0.5)/4) - 2*floor((v(w2) + 0.5)/8))
bt3_2 t3_2 0 v = {vdd}*(floor((v(w2) + 0.5)/8) - 2*floor((v(w2) + 0.5)/16))
bt4_2 t4_2 0 v = {vdd}*(floor((v(w2) + 0.5)/16) - 2*floor((v(w2) + 0.5)/32))
xdac2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2 vss vss vss vss vss vss vss vss vss thp2 thn2 vdd vss thr_dac
xs2 inp2 inn2 thp2 thn2 ck q2 qb2 vdd vss slicer
cq2 q2 0 2f
cqb2 qb2 0 2f
.nodeset v(q2)=0 v(qb2)=1.2 v(xdac2.nb)=0.2 v(xdac2.nbt)=0.18 v(xdac2.vc)=0.45 v(xdac2.pg)=0.55 v(xdac2.g)=0.7
* slicer 3: differential input source vd3, trim word source vw3 (offset binary)
vd3 d3 0 dc 0
bp3 inp3 0 v = 0.75 + 0.5*v(d3)
bn3 inn3 0 v = 0.75 - 0.5*v(d3)
vw3 w3 0 dc 32
bt5_3 t5_3 0 v = {vdd}*(1 - floor((v(w3) + 0.5)/32))
bt0_3 t0_3 0 v = {vdd}*(floor((v(w3) + 0.5)/1) - 2*floor((v(w3) + 0.5)/2))
bt1_3 t1_3 0 v = {vdd}*(floor((v(w3) + 0.5)/2) - 2*floor((v(w3) + 0.5)/4))
bt2_3 t2_3 0 v = {vdd}*(floor((v(w3) + 0.5)/4) - 2*floor((v(w3) + 0.5)/8))
bt3_3 t3_3 0 v = {vdd}*(floor((v(w3) + 0.5)/8) - 2*floor((v(w3) + 0.5)/16))
bt4_3 t4_3 0 v = {vdd}*(floor((v(w3) + 0.5)/16) - 2*floor((v(w3) + 0.5)/32))
xdac3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 vss vss vss vss vss vss vss vss vss thp3 thn3 vdd vss thr_dac
xs3 inp3 inn3 thp3 thn3 ck q3 qb3 vdd vss slicer
cq3 q3 0 2f
cqb3 qb3 0 2f
.nodeset v(q3)=0 v(qb3)=1.2 v(xdac3.nb)=0.2 v(xdac3.nbt)=0.18 v(xdac3.vc)=0.45 v(xdac3.pg)=0.55 v(xdac3.g)=0.7
* slicer 4: differential input source vd4, trim word source vw4 (offset binary)
vd4 d4 0 dc 0
bp4 inp4 0 v = 0.75 + 0.5*v(d4)
bn4 inn4 0 v = 0.75 - 0.5*v(d4)
vw4 w4 0 dc 32
bt5_4 t5_4 0 v = {vdd}*(1 - floor((v(w4) + 0.5)/32))
bt0_4 t0_4 0 v = {vdd}*(floor((v(w4) + 0.5)/1) - 2*floor((v(w4) + 0.5)/2))
bt1_4 t1_4 0 v = {vdd}*(floor((v(w4) + 0.5)/2) - 2*floor((v(w4) + 0.5)/4))
bt2_4 t2_4 0 v = {vdd}*(floor((v(w4) + 0.5)/4) - 2*floor((v(w4) + 0.5)/8))
bt3_4 t3_4 0 v = {vdd}*(floor((v(w4) + 0.5)/8) - 2*floor((v(w4) + 0.5)/16))
bt4_4 t4_4 0 v = {vdd}*(floor((v(w4) + 0.5)/16) - 2*floor((v(w4) + 0.5)/32))
xdac4 t5_4 t4_4 t3_4 t2_4 t1_4 t0_4 vss vss vss vss vss vss vss vss vss thp4 thn4 vdd vss thr_dac
xs4 inp4 inn4 thp4 thn4 ck q4 qb4 vdd vss slicer
cq4 q4 0 2f
cqb4 qb4 0 2f
.nodeset v(q4)=0 v(qb4)=1.2 v(xdac4.nb)=0.2 v(xdac4.nbt)=0.18 v(xdac4.vc)=0.45 v(xdac4.pg)=0.55 v(xdac4.g)=0.7
* thr_dac's operating points need gmin stepping: go to it at once. The latch holds
* q = 0 at every operating point (.ic): the slicer's memory of its last decision is about
* +-3.5 mV, so a latch state that the solver picks at random moved trial decisions by that
* much and left residuals up to 7.9 mV at tt (one sample of 30).
.options noopiter
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0
.control
set num_threads=1
op
set vsv = "$&v(vdd)"
setplot const
destroy all
let vs = $vsv
let vh = vs/2
* ---- trim search, all four in parallel ----
let w = vector(4)
let bit = 32
while bit >= 1
  let tw = w[0] + bit
  alter vw1 = $&tw
  let tw = w[1] + bit
  alter vw2 = $&tw
  let tw = w[2] + bit
  alter vw3 = $&tw
  let tw = w[3] + bit
  alter vw4 = $&tw
  tran 5p 0.5n
  let qe1 = v(q1)[length(v(q1)) - 1]
  set qs1 = "$&qe1"
  let qe2 = v(q2)[length(v(q2)) - 1]
  set qs2 = "$&qe2"
  let qe3 = v(q3)[length(v(q3)) - 1]
  set qs3 = "$&qe3"
  let qe4 = v(q4)[length(v(q4)) - 1]
  set qs4 = "$&qe4"
  setplot const
  destroy all
  let qv = $qs1
  if qv > vh
    let w[0] = w[0] + bit
  end
  let qv = $qs2
  if qv > vh
    let w[1] = w[1] + bit
  end
  let qv = $qs3
  if qv > vh
    let w[2] = w[2] + bit
  end
  let qv = $qs4
  if qv > vh
    let w[3] = w[3] + bit
  end
  let bit = bit/2
end
let tw = w[0]
alter vw1 = $&tw
let tw = w[1]
alter vw2 = $&tw
let tw = w[2]
alter vw3 = $&tw
let tw = w[3]
alter vw4 = $&tw
* ---- residual input-referred offset at the codes found ----
let lo = vector(4)*0 - 12e-3
let hi = vector(4)*0 + 12e-3
let mid = vector(4)
let k = 0
while k < 8
  let mid = (lo + hi)/2
  let tm = mid[0]
  alter vd1 = $&tm
  let tm = mid[1]
  alter vd2 = $&tm
  let tm = mid[2]
  alter vd3 = $&tm
  let tm = mid[3]
  alter vd4 = $&tm
  tran 5p 0.5n
  let qe1 = v(q1)[length(v(q1)) - 1]
  set qs1 = "$&qe1"
  let qe2 = v(q2)[length(v(q2)) - 1]
  set qs2 = "$&qe2"
  let qe3 = v(q3)[length(v(q3)) - 1]
  set qs3 = "$&qe3"
  let qe4 = v(q4)[length(v(q4)) - 1]
  set qs4 = "$&qe4"
  setplot const
  destroy all
  let qv = $qs1
  if qv > vh
    let hi[0] = mid[0]
  else
    let lo[0] = mid[0]
  end
  let qv = $qs2
  if qv > vh
    let hi[1] = mid[1]
  else
    let lo[1] = mid[1]
  end
  let qv = $qs3
  if qv > vh
    let hi[2] = mid[2]
  else
    let lo[2] = mid[2]
  end
  let qv = $qs4
  if qv > vh
    let hi[3] = mid[3]
  else
    let lo[3] = mid[3]
  end
  let k = k + 1
end
let res = (lo + hi)/2*1e3
let offset_mv = 0
let inr = 1
let ic = 0
while ic < 4
  if abs(res[ic]) > offset_mv
    let offset_mv = abs(res[ic])
  end
  if w[ic] < 0.5
    let inr = 0
  end
  if w[ic] > 62.5
    let inr = 0
  end
  let ic = ic + 1
end
let code = w - 32
let trim_in_range = inr
let res1_mv = res[0]
let code1 = code[0]
let res2_mv = res[1]
let code2 = code[1]
let res3_mv = res[2]
let code3 = code[2]
let res4_mv = res[3]
let code4 = code[3]
echo "offset_mv = $&offset_mv"
echo "res1_mv = $&res1_mv"
echo "res2_mv = $&res2_mv"
echo "res3_mv = $&res3_mv"
echo "res4_mv = $&res4_mv"
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code3 = $&code3"
echo "code4 = $&code4"
echo "trim_in_range = $&trim_in_range"
.endc
.end
