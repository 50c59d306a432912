* ============================================================================
* offset -- slicer offset after trim: four slicers, 6-bit trim search, residual
* ============================================================================
* One run is one mismatch sample (the tool draws device mismatch from its seed). Slicers 1
* and 3 stand for the data slicers, on thr_trim; 2 and 4 for the error slicers, on thr_dac
* at level 0. As in calibration (training step 1), each slicer's inputs sit at the summer
* CM, 0.75 V, and the logic's binary search sets its 6-bit trim: offset-binary word
* w = {~t5,t4..t0}, MSB first, a trial bit kept while the slicer still decides 1 with the
* input shorted. At the code found, an 8-step bisection of its differential input over
* +-12 mV gives the residual input-referred offset (94 uV; beyond the window it prints
* 11.95 mV, a fail). The 14 decisions run in one transient after one operating point,
* one every 100 ns, each read 0.4 ns after its clock edge (cost: about 1200 time steps).
* Prints: offset_mv (the worst |residual| of the four), res1_mv..res4_mv, code1..code4
* (two's complement trim found), trim_in_range (1 if no code ended at a rail).
.include cells/slicer.sp
.include cells/thr_trim.sp
.include cells/thr_dac.sp
* ---- sequencer ----------------------------------------------------------------
* decision k: clock edge (50 %) at e0 + k*per, q read at +0.4 ns, next trial bit or input
* step at +0.47 ns. After a 16-LSB trim step thr_dac's thp - thn was 36 uV (tt) and 48 uV
* (slow_cold) from its settled value at 50 ns (R_L with 200 fF, 6-7 ns, then the DAC's
* loops, about 14 ns); at 100 ns within 2 uV of its value at 300 ns. thr_trim alone was
* 61 uV off at 50 ns and within 8 uV at 100 ns (slow, its worst corner): its switched
* sinks kick its CM loop, which is slower.
.param per=100n e0=0.1n tsw=0.47n
.csparam per={per}
.csparam e0={e0}
.csparam tstop={e0+13*per+0.5n}
.func up(t0) {0.5 + 0.5*tanh((time - t0)/20p)}
.func kept(x) {0.5 + 0.5*tanh(1e6*(x/vdd - 0.5))}
.func lor(a, b) {a + b - a*b}
vdd   vdd 0 {vdd}
vss   vss 0 0
* ph: time from the nearest clock edge
bph   ph  0 v = time - e0 - per*floor((time - e0 + 0.5*per)/per)
* clock: 30 ps rising edge; falls after the read
bck   ck  0 v = vdd*min(1, max(0, (v(ph) + 15p)/30p))*(0.5 - 0.5*tanh((v(ph) - 0.45n)/15p))
* ---- time step ------------------------------------------------------------------
* A decision needs steps of 5 ps from the clock edge through the slicer's integration and
* about 15 ps on to the read: a 25 ps limit moved codes by a trim step, 2 ps moved no
* residual from 5 ps, and ngspice's own error control takes 20-50 ps there.
* Two sines on dummy capacitors hold the step (about 0.8/omega) in those windows and let
* it grow between decisions; a break 25 ps before each edge starts it small.
vct0   ct0   0 pulse(0 1 {e0+0*per-25p} 10p 1p 1 2)
vct1   ct1   0 pulse(0 1 {e0+1*per-25p} 10p 1p 1 2)
vct2   ct2   0 pulse(0 1 {e0+2*per-25p} 10p 1p 1 2)
vct3   ct3   0 pulse(0 1 {e0+3*per-25p} 10p 1p 1 2)
vct4   ct4   0 pulse(0 1 {e0+4*per-25p} 10p 1p 1 2)
vct5   ct5   0 pulse(0 1 {e0+5*per-25p} 10p 1p 1 2)
vct6   ct6   0 pulse(0 1 {e0+6*per-25p} 10p 1p 1 2)
vct7   ct7   0 pulse(0 1 {e0+7*per-25p} 10p 1p 1 2)
vct8   ct8   0 pulse(0 1 {e0+8*per-25p} 10p 1p 1 2)
vct9   ct9   0 pulse(0 1 {e0+9*per-25p} 10p 1p 1 2)
vct10  ct10  0 pulse(0 1 {e0+10*per-25p} 10p 1p 1 2)
vct11  ct11  0 pulse(0 1 {e0+11*per-25p} 10p 1p 1 2)
vct12  ct12  0 pulse(0 1 {e0+12*per-25p} 10p 1p 1 2)
vct13  ct13  0 pulse(0 1 {e0+13*per-25p} 10p 1p 1 2)
bpf   pf  0 v = 0.25*(1 + tanh((v(ph) + 30p)/5p))*(1 - tanh((v(ph) - 150p)/5p))*sin(1.6e11*time)
cpf   pf  0 10f
bpg   pg  0 v = 0.25*(1 + tanh((v(ph) + 20p)/5p))*(1 - tanh((v(ph) - 405p)/10p))*sin(5.33e10*time)
cpg   pg  0 1p
* ---- search logic of one slicer (bench) -------------------------------------------
* sh: q tracked while the clock is high and decision k's window is open, held from 0.405 ns
* after the edge (tau 5 ps: the held value is q at 0.40 ns; a hold 10 ps early moved
* residuals by 0.2-0.3 mV at slow_cold, where q is still rising at the read)
.subckt sh q ck w r h
bh    0   h   i = 20m*v(ck)/vdd*max(0, 1 - 1000*v(r))*v(w)*(v(q) - v(h))
ch    h   0   100f
rh    h   0   1e12
.ends sh
.subckt srch q ck tl inp inn t5 t4 t3 t2 t1 t0
* decision windows: w0 from the operating point, wk from the step after decision k-1
bw0   w0   0 v = 1 - up(e0+tsw)
bw1   w1   0 v = up(e0+0*per+tsw) - up(e0+1*per+tsw)
bw2   w2   0 v = up(e0+1*per+tsw) - up(e0+2*per+tsw)
bw3   w3   0 v = up(e0+2*per+tsw) - up(e0+3*per+tsw)
bw4   w4   0 v = up(e0+3*per+tsw) - up(e0+4*per+tsw)
bw5   w5   0 v = up(e0+4*per+tsw) - up(e0+5*per+tsw)
bw6   w6   0 v = up(e0+5*per+tsw) - up(e0+6*per+tsw)
bw7   w7   0 v = up(e0+6*per+tsw) - up(e0+7*per+tsw)
bw8   w8   0 v = up(e0+7*per+tsw) - up(e0+8*per+tsw)
bw9   w9   0 v = up(e0+8*per+tsw) - up(e0+9*per+tsw)
bw10  w10  0 v = up(e0+9*per+tsw) - up(e0+10*per+tsw)
bw11  w11  0 v = up(e0+10*per+tsw) - up(e0+11*per+tsw)
bw12  w12  0 v = up(e0+11*per+tsw) - up(e0+12*per+tsw)
bw13  w13  0 v = up(e0+12*per+tsw) - up(e0+13*per+tsw)
* read of decision k, held in hk
vr0   r0   0 pulse(0 1 {e0+0*per+405p} 40p 1p 1 2)
xh0   q ck w0 r0 h0 sh
vr1   r1   0 pulse(0 1 {e0+1*per+405p} 40p 1p 1 2)
xh1   q ck w1 r1 h1 sh
vr2   r2   0 pulse(0 1 {e0+2*per+405p} 40p 1p 1 2)
xh2   q ck w2 r2 h2 sh
vr3   r3   0 pulse(0 1 {e0+3*per+405p} 40p 1p 1 2)
xh3   q ck w3 r3 h3 sh
vr4   r4   0 pulse(0 1 {e0+4*per+405p} 40p 1p 1 2)
xh4   q ck w4 r4 h4 sh
vr5   r5   0 pulse(0 1 {e0+5*per+405p} 40p 1p 1 2)
xh5   q ck w5 r5 h5 sh
vr6   r6   0 pulse(0 1 {e0+6*per+405p} 40p 1p 1 2)
xh6   q ck w6 r6 h6 sh
vr7   r7   0 pulse(0 1 {e0+7*per+405p} 40p 1p 1 2)
xh7   q ck w7 r7 h7 sh
vr8   r8   0 pulse(0 1 {e0+8*per+405p} 40p 1p 1 2)
xh8   q ck w8 r8 h8 sh
vr9   r9   0 pulse(0 1 {e0+9*per+405p} 40p 1p 1 2)
xh9   q ck w9 r9 h9 sh
vr10  r10  0 pulse(0 1 {e0+10*per+405p} 40p 1p 1 2)
xh10  q ck w10 r10 h10 sh
vr11  r11  0 pulse(0 1 {e0+11*per+405p} 40p 1p 1 2)
xh11  q ck w11 r11 h11 sh
vr12  r12  0 pulse(0 1 {e0+12*per+405p} 40p 1p 1 2)
xh12  q ck w12 r12 h12 sh
vr13  r13  0 pulse(0 1 {e0+13*per+405p} 40p 1p 1 2)
xh13  q ck w13 r13 h13 sh
* trim word: trial bit during its window, then kept if the slicer read 1 (t5 inverted)
bt5   t5  0 v = vdd*(1 - lor(v(w0), kept(v(h0))))
bt4   t4  0 v = vdd*lor(v(w1), kept(v(h1)))
bt3   t3  0 v = vdd*lor(v(w2), kept(v(h2)))
bt2   t2  0 v = vdd*lor(v(w3), kept(v(h3)))
bt1   t1  0 v = vdd*lor(v(w4), kept(v(h4)))
bt0   t0  0 v = vdd*lor(v(w5), kept(v(h5)))
* residual bisection: input steps of 6, 3, ... 0.094 mV down after a 1, up after a 0
bbs0  bs0 0 v = up(e0+6*per+tsw)
bbs1  bs1 0 v = up(e0+7*per+tsw)
bbs2  bs2 0 v = up(e0+8*per+tsw)
bbs3  bs3 0 v = up(e0+9*per+tsw)
bbs4  bs4 0 v = up(e0+10*per+tsw)
bbs5  bs5 0 v = up(e0+11*per+tsw)
bbs6  bs6 0 v = up(e0+12*per+tsw)
bd    vd  0 v = 6m*v(bs0)*(1 - 2*kept(v(h6))) + 3m*v(bs1)*(1 - 2*kept(v(h7)))
+             + 1.5m*v(bs2)*(1 - 2*kept(v(h8))) + 0.75m*v(bs3)*(1 - 2*kept(v(h9)))
+             + 0.375m*v(bs4)*(1 - 2*kept(v(h10))) + 0.1875m*v(bs5)*(1 - 2*kept(v(h11)))
+             + 0.09375m*v(bs6)*(1 - 2*kept(v(h12)))
bp    inp 0 v = 0.75 + 0.5*v(vd)
bn    inn 0 v = 0.75 - 0.5*v(vd)
* Each decision starts from an operating point's state, as when each had its own: q is
* held low while the clock is low (the slicer's threshold moves by +-3.5 mV with its last
* decision), and the tail node tl, which floats on sub-threshold current in precharge
* (0.57 V after 40 ns against 0.70 V at tt; a decision flipped at 1.5 mV), is put back
* to its operating-point value (10 mV off moved no residual at tt)
brs   q   0   i = 5m*max(0, 1 - v(ck)/(0.3*vdd))*v(q)
* tl's operating-point value, held in htl; tl pulled back to it while the clock is low
vop   op0 0   pulse(1 0 10p 10p 10p 1 2)
bht   0   htl i = 10m*v(op0)*(v(tl) - v(htl))
cht   htl 0   100f
rht   htl 0   1e12
btl   0   tl  i = 1m*max(0, 1 - v(ck)/(0.1*vdd))^2*(v(htl) - v(tl))
.ends srch
* ---- slicers with their DACs --------------------------------------------------------
xdac1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 thp1 thn1 vdd vss thr_trim
xs1   inp1 inn1 thp1 thn1 ck q1 qb1 vdd vss slicer
cq1   q1  0 2f
cqb1  qb1 0 2f
.nodeset v(q1)=0 v(qb1)=1.2 v(xdac1.nbt)=0.18 v(xdac1.vc)=0.45 v(xdac1.pg)=0.55 v(xdac1.g)=0.72 v(xdac1.top)=0.79
xsr1  q1 ck xs1.tl inp1 inn1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 srch
xdac2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2 vss vss vss vss vss vss vss vss vss thp2 thn2 vdd vss thr_dac
xs2   inp2 inn2 thp2 thn2 ck q2 qb2 vdd vss slicer
cq2   q2  0 2f
cqb2  qb2 0 2f
.nodeset v(q2)=0 v(qb2)=1.2 v(xdac2.nb)=0.2 v(xdac2.nbt)=0.18 v(xdac2.vc)=0.45 v(xdac2.pg)=0.55 v(xdac2.g)=0.7
xsr2  q2 ck xs2.tl inp2 inn2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2 srch
xdac3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 thp3 thn3 vdd vss thr_trim
xs3   inp3 inn3 thp3 thn3 ck q3 qb3 vdd vss slicer
cq3   q3  0 2f
cqb3  qb3 0 2f
.nodeset v(q3)=0 v(qb3)=1.2 v(xdac3.nbt)=0.18 v(xdac3.vc)=0.45 v(xdac3.pg)=0.55 v(xdac3.g)=0.72 v(xdac3.top)=0.79
xsr3  q3 ck xs3.tl inp3 inn3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 srch
xdac4 t5_4 t4_4 t3_4 t2_4 t1_4 t0_4 vss vss vss vss vss vss vss vss vss thp4 thn4 vdd vss thr_dac
xs4   inp4 inn4 thp4 thn4 ck q4 qb4 vdd vss slicer
cq4   q4  0 2f
cqb4  qb4 0 2f
.nodeset v(q4)=0 v(qb4)=1.2 v(xdac4.nb)=0.2 v(xdac4.nbt)=0.18 v(xdac4.vc)=0.45 v(xdac4.pg)=0.55 v(xdac4.g)=0.7
xsr4  q4 ck xs4.tl inp4 inn4 t5_4 t4_4 t3_4 t2_4 t1_4 t0_4 srch
.control
set num_threads=1
let tend = 0
tran 10p $&tstop 0 10n
let tend = time[length(time) - 1]
if tend < tstop - 1p
  echo "error: the transient stopped at $&tend s of $&tstop s"
  quit 1
end
* ---- decisions, and checks that each started from the operating point's state ----
let vh = v(vdd)[0]/2
let res = vector(4)
let code = vector(4)
let qmax = 0
let tlmax = 0
let rdmin = 1
foreach ic 1 2 3 4
  let w = 0
  let lo = -12e-3
  let hi = 12e-3
  set htn = "xsr{$ic}.htl"
  let hh = v($htn)
  let htl = hh[length(hh) - 1]
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    set hn = "xsr{$ic}.h{$k}"
    let hv = v($hn)
    let hk = hv[length(hv) - 1]
    if abs(hk - vh) < rdmin*vh
      let rdmin = abs(hk - vh)/vh
    end
    let tb = e0 + $k*per - 25p
    let ia = floor(length(time)*(1 - mean(time ge tb)) + 0.5)
    let qb = v(q$ic)[ia]
    set tln = "xs{$ic}.tl"
    let tlb = v($tln)[ia]
    if abs(qb) > qmax
      let qmax = abs(qb)
    end
    if abs(tlb - htl) > tlmax
      let tlmax = abs(tlb - htl)
    end
    if $k < 6
      if hk > vh
        let w = w + 2^(5 - $k)
      end
    else
      let mid = (lo + hi)/2
      if hk > vh
        let hi = mid
      else
        let lo = mid
      end
    end
  end
  let res[$ic - 1] = (lo + hi)/2*1e3
  let code[$ic - 1] = w - 32
end
let qmv = qmax*1e3
let tlmv = tlmax*1e3
let rdpc = rdmin*100
echo "checks: q before the edges at most $&qmv mV, tl within $&tlmv mV, reads at least $&rdpc % of vdd/2 from vdd/2"
if qmax > 50m
  echo "error: q was not low before a clock edge"
  quit 1
end
if tlmax > 2m
  echo "error: tl was not back at its operating point before a clock edge"
  quit 1
end
if rdmin < 1e-5
  echo "error: a read was at vdd/2, undecided"
  quit 1
end
* ---- figures ----
let offset_mv = 0
let trim_in_range = 1
let ic = 0
while ic < 4
  if abs(res[ic]) > offset_mv
    let offset_mv = abs(res[ic])
  end
  if abs(code[ic] + 0.5) > 31.9
    let trim_in_range = 0
  end
  let ic = ic + 1
end
let res1_mv = res[0]
let res2_mv = res[1]
let res3_mv = res[2]
let res4_mv = res[3]
let code1 = code[0]
let code2 = code[1]
let code3 = code[2]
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
