delay: dly_line + clk_buf delay at all 128 codes, 800 MHz CMOS clock in
* Measures the delay from the line's input (rising, vdd/2) to the lane's ck (rising,
* vdd/2) as the lane uses it (dly_line -> clk_buf -> ck), code by code in one run.
* Prints range_ps (code 127 minus code 0), max_step_ps (largest |adjacent step|),
* monotonic (1 when every step is positive), and the delays at codes 0, 64 and 127;
* edge_check_ps (the loop's second-edge delay against the third edge's, codes 0 and 127)
* and ck's high time at codes 0 and 127 (a line too slow for 800 MHz shrinks it).
.include cells/dly_line.sp
.include cells/clk_buf.sp
vdd vdd 0 {vdd}
vin clk 0 pulse(0 {vdd} 100p 40p 40p 585p 1250p)
* the lane's code pins, set by alter in the loop below
vc6 c6 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xdly clk ckd c6 c5 c4 c3 c2 c1 c0 vdd 0 dly_line
xbuf ckd ck ckb vdd 0 clk_buf
* slicer, deser4 and divider clock pins (wire is in clk_buf)
cl_ck ck 0 45f
cl_ckb ckb 0 40f
.options method=trap
* the switched-off delay units float at DC; 1 Tohm shunts let the operating point
* converge at -40 C
.options rshunt=1e12
* the chain's DC state with clk low (every code): the operating point of each run then
* converges in about 40 Newton iterations, not some 500 of gmin stepping; same solution
.nodeset v(xdly.s0)={vdd}  v(xdly.s1)=0      v(xdly.s2)={vdd}  v(xdly.s3)=0      v(xdly.s4)={vdd}
.nodeset v(xdly.s5)=0      v(xdly.s6)={vdd}  v(xdly.s7)=0      v(xdly.s8)={vdd}  v(xdly.s9)=0
.nodeset v(xdly.s10)={vdd} v(xdly.s11)=0     v(xdly.s12)={vdd} v(xdly.s13)=0     v(xdly.s14)={vdd}
.nodeset v(xdly.s15)=0     v(xdly.s16)={vdd} v(xdly.s17)=0     v(xdly.s18)={vdd} v(xdly.s19)=0
.nodeset v(xdly.s20)={vdd} v(xdly.s21)=0     v(xdly.s22)={vdd} v(xdly.s23)=0     v(xdly.s24)={vdd}
.nodeset v(xdly.s25)=0     v(xdly.s26)={vdd} v(xdly.s27)=0     v(xdly.s28)={vdd} v(xdly.s29)=0
.nodeset v(xdly.s30)={vdd} v(xdly.s31)=0     v(xdly.s32)={vdd} v(ckd)=0
.nodeset v(xbuf.x1)={vdd}  v(xbuf.x2)=0      v(xbuf.x3)={vdd}  v(ck)=0
.nodeset v(xbuf.y1)=0      v(xbuf.y2)={vdd}  v(xbuf.y3)=0      v(ckb)={vdd}
.control
set num_threads=1
* every vector the loop keeps lives in the const plot; each analysis plot is destroyed
let vsup = 0
let half = 0
let dl = vector(128)
let code = 0
let tstop = 0
let r = 0
let b6 = 0
let b5 = 0
let b4 = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let vv = 0
op
let const.vsup = v(vdd)
destroy all
let half = vsup/2
* code 0 and code 127 on the third rising edge (periodic steady state at 800 MHz), to
* check the loop's second-edge delay against it, and ck's high time there
let chk = vector(2)
let hi = vector(2)
let ci = 0
while ci < 2
  let vv = ci*vsup
  alter vc6 dc = $&vv
  alter vc5 dc = $&vv
  alter vc4 dc = $&vv
  alter vc3 dc = $&vv
  alter vc2 dc = $&vv
  alter vc1 dc = $&vv
  alter vc0 dc = $&vv
  save v(clk) v(ck)
  tran 5p 9n
  meas tran tin3 when v(clk)=$&half rise=3
  meas tran tck3 when v(ck)=$&half rise=3
  meas tran tckf when v(ck)=$&half fall=3
  let chk[ci] = (tck3 - tin3)*1e12
  let hi[ci] = (tckf - tck3)*1e12
  destroy all
  let ci = ci + 1
end
* the loop: second rising edge of the 800 MHz clock (every node has already carried one
* whole pulse), 5 ps steps (trap), the run stopped 150 ps after the previous code's ck
* edge (1.37 ns + its delay; five times the 30 ps step limit)
let tstop = 1.52e-9 + chk[0]*1e-12
while code < 128
  let r = code
  let b6 = floor(r/64)
  let r = r - 64*b6
  let b5 = floor(r/32)
  let r = r - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  let vv = b6*vsup
  alter vc6 dc = $&vv
  let vv = b5*vsup
  alter vc5 dc = $&vv
  let vv = b4*vsup
  alter vc4 dc = $&vv
  let vv = b3*vsup
  alter vc3 dc = $&vv
  let vv = b2*vsup
  alter vc2 dc = $&vv
  let vv = b1*vsup
  alter vc1 dc = $&vv
  let vv = b0*vsup
  alter vc0 dc = $&vv
  save v(clk) v(ck)
  tran 5p $&tstop
  meas tran tin when v(clk)=$&half rise=2
  meas tran tck when v(ck)=$&half rise=2
  let dl[code] = (tck - tin)*1e12
  destroy all
  let tstop = 1.52e-9 + dl[code]*1e-12
  let code = code + 1
end
let d0 = dl[0]
let d64 = dl[64]
let d127 = dl[127]
let range_ps = d127 - d0
let e0 = dl[0] - chk[0]
let e1 = dl[127] - chk[1]
let edge_check_ps = abs(e0)
if abs(e1) > edge_check_ps
  let edge_check_ps = abs(e1)
end
let mono = 1
let mx = 0
let mn = 1e9
let kmx = 0
let k = 1
while k < 128
  let st = dl[k] - dl[k-1]
  if st <= 0
    let mono = 0
  end
  if abs(st) > mx
    let mx = abs(st)
    let kmx = k
  end
  if st < mn
    let mn = st
  end
  let k = k + 1
end
echo "d0_ps = $&d0"
echo "d64_ps = $&d64"
echo "d127_ps = $&d127"
echo "range_ps = $&range_ps"
echo "max_step_ps = $&mx"
echo "max_step_code = $&kmx"
echo "min_step_ps = $&mn"
echo "monotonic = $&mono"
echo "edge_check_ps = $&edge_check_ps"
let h0 = hi[0]
let h1 = hi[1]
echo "ck_high_code0_ps = $&h0"
echo "ck_high_code127_ps = $&h1"
* the whole table, for the model's delay-line table (not judged: no '=')
let k = 0
while k < 128
  let dk = dl[k]
  echo "table $&k $&dk"
  let k = k + 1
end
.endc
.end
