duty: clk_rx -> dly_line -> clk_buf duty error and ck/ckb skew (design review R6)
* ============================================================================
* duty -- the lane's clock duty error and ck/ckb skew, clk_rx to clk_buf (R6)
* ============================================================================
* The pad carries the long channel's clock as a 0.17 V-amplitude 800 MHz sine whose mean
* sits 10 mV above vdd/2 (vmid's budget edge), which the self-referenced clk_rx ignores.
* clk_rx drives the clk route (its own wire load) and seven other lanes' dly_line inputs
* (ideal caps); one lane's dly_line at codes 0, 64 and 127, then clk_buf into the slicer,
* deser4 and divider clock pins. Read over two periods from 13 ns: at 7 ns the line's
* switched loads still moved its high time by 5 ps (slow_cold, code 64). The short
* channel's clock is the real lane's, in benches/r2_clk.sp.
*   duty_err_ps   worst |high time - 625 ps| at ck and ckb, over the three codes
*   skew_ps       worst |ck crossing - ckb crossing|, both edge pairs, over the codes
*   i_avg_ua      average supply current of clk_rx + dly_line + clk_buf, worst code
* and, not judged by a row: duty_rx_ps (clk_rx alone, at clk), dly_dist_ps (worst change
* of the high time from clk to the line's output), the per-block currents at code 127.
.include cells/clk_rx.sp
.include cells/dly_line.sp
.include cells/clk_buf.sp
vdd vdd 0 {vdd}
vsrx vdd vdd_rx 0
vsdl vdd vdd_dl 0
vsbf vdd vdd_bf 0
vpad pad 0 sin({vdd/2+0.01} 0.17 800meg 0 0 0)
cpad pad 0 150f
xrx pad clk vdd_rx 0 clk_rx
cl_clk clk 0 30f
vc6 c6 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xdly clk ckd c6 c5 c4 c3 c2 c1 c0 vdd_dl 0 dly_line
xbuf ckd ck ckb vdd_bf 0 clk_buf
cl_ck ck 0 45f
cl_ckb ckb 0 40f
.options method=trap
* clk_rx's pad sits at its own mean at DC, so the operating point would have to find the
* receiver chain's metastable balance (it fails at slow_cold): the transient's operating
* point starts from one latched state instead (.ic, released at t = 0). The switched-off
* delay units float at DC; 1 Tohm shunts let the operating point converge at -40 C.
.ic v(xrx.a)=0
.options rshunt=1e12
.control
set num_threads=1
let vsup = 0
let half = 0
let vv = 0
let codes = vector(3)
let codes[1] = 64
let codes[2] = 127
let ci = 0
let code = 0
let r = 0
let bit = 0
let wt = 0
let derr = vector(2)
let derr[0] = 0
let drx = vector(2)
let drx[0] = 0
let ddl = vector(2)
let ddl[0] = 0
let skw = vector(2)
let skw[0] = 0
let iavg = vector(2)
let iavg[0] = 0
let irx = vector(2)
let irx[0] = 0
let idl = vector(2)
let idl[0] = 0
let ibf = vector(2)
let ibf[0] = 0
let vn = 0
let vsup = @vdd[dc]
let half = vsup/2
while ci < 3
  let code = codes[ci]
  let r = code
  * bits MSB first onto vc6..vc0
  let bit = floor(r/64)
  let r = r - 64*bit
  let vv = bit*vsup
  alter vc6 dc = $&vv
  let bit = floor(r/32)
  let r = r - 32*bit
  let vv = bit*vsup
  alter vc5 dc = $&vv
  let bit = floor(r/16)
  let r = r - 16*bit
  let vv = bit*vsup
  alter vc4 dc = $&vv
  let bit = floor(r/8)
  let r = r - 8*bit
  let vv = bit*vsup
  alter vc3 dc = $&vv
  let bit = floor(r/4)
  let r = r - 4*bit
  let vv = bit*vsup
  alter vc2 dc = $&vv
  let bit = floor(r/2)
  let r = r - 2*bit
  let vv = bit*vsup
  alter vc1 dc = $&vv
  let vv = r*vsup
  alter vc0 dc = $&vv
  save v(clk) v(ckd) v(ck) v(ckb) i(vsrx) i(vsdl) i(vsbf)
  tran 4p 18n
  * clk (clk_rx output): two high times after 13 ns
  meas tran ra1 when v(clk)=$&half rise=1 td=13n
  meas tran fa1 when v(clk)=$&half fall=1 td=13n
  meas tran ra2 when v(clk)=$&half rise=2 td=13n
  meas tran fa2 when v(clk)=$&half fall=2 td=13n
  meas tran ra3 when v(clk)=$&half rise=3 td=13n
  meas tran rb1 when v(ckd)=$&half rise=1 td=13n
  meas tran rb2 when v(ckd)=$&half rise=2 td=13n
  meas tran rb3 when v(ckd)=$&half rise=3 td=13n
  meas tran fb1 when v(ckd)=$&half fall=1 td=13n
  meas tran fb2 when v(ckd)=$&half fall=2 td=13n
  meas tran fb3 when v(ckd)=$&half fall=3 td=13n
  meas tran rc1 when v(ck)=$&half rise=1 td=13n
  meas tran rc2 when v(ck)=$&half rise=2 td=13n
  meas tran rc3 when v(ck)=$&half rise=3 td=13n
  meas tran fc1 when v(ck)=$&half fall=1 td=13n
  meas tran fc2 when v(ck)=$&half fall=2 td=13n
  meas tran fc3 when v(ck)=$&half fall=3 td=13n
  meas tran rd1 when v(ckb)=$&half rise=1 td=12.8n
  meas tran rd2 when v(ckb)=$&half rise=2 td=12.8n
  meas tran rd3 when v(ckb)=$&half rise=3 td=12.8n
  meas tran fd1 when v(ckb)=$&half fall=1 td=12.8n
  meas tran fd2 when v(ckb)=$&half fall=2 td=12.8n
  meas tran fd3 when v(ckb)=$&half fall=3 td=12.8n
  meas tran fa3 when v(clk)=$&half fall=3 td=13n
  meas tran ira avg i(vsrx) from=13.75n to=16.25n
  meas tran idla avg i(vsdl) from=13.75n to=16.25n
  meas tran ibfa avg i(vsbf) from=13.75n to=16.25n
  * high time averaged over two periods: the mean duty over 2 periods is
  * (sum of (fall - preceding rise)) / 2; pick the fall that follows each rise
  let ha = 0
  if fa1 > ra1
    let ha = ((fa1 - ra1) + (fa2 - ra2))/2
  else
    let ha = ((fa2 - ra1) + (fa3 - ra2))/2
  end
  let hb = 0
  if fb1 > rb1
    let hb = ((fb1 - rb1) + (fb2 - rb2))/2
  else
    let hb = ((fb2 - rb1) + (fb3 - rb2))/2
  end
  let hc = 0
  let sk1 = 0
  let sk2 = 0
  if fc1 > rc1
    let hc = ((fc1 - rc1) + (fc2 - rc2))/2
  else
    let hc = ((fc2 - rc1) + (fc3 - rc2))/2
  end
  let hd = 0
  if fd1 > rd1
    let hd = ((fd1 - rd1) + (fd2 - rd2))/2
  else
    let hd = ((fd2 - rd1) + (fd3 - rd2))/2
  end
  * skew: ck rise against the nearest ckb fall, ck fall against the nearest ckb rise
  let sk1 = rc1 - fd1
  if abs(rc1 - fd2) < abs(sk1)
    let sk1 = rc1 - fd2
  end
  let sk2 = fc1 - rd1
  if abs(fc1 - rd2) < abs(sk2)
    let sk2 = fc1 - rd2
  end
  let ea = abs(ha*1e12 - 625)
  let eb = abs(hb - ha)*1e12
  let ec = abs(hc*1e12 - 625)
  let ed = abs(hd*1e12 - 625)
  let e1 = abs(sk1)*1e12
  let e2 = abs(sk2)*1e12
  let ia = (ira + idla + ibfa)*1e6
  let i1 = ira*1e6
  let i2 = idla*1e6
  let i3 = ibfa*1e6
  let hcp = hc*1e12
  let hdp = hd*1e12
  let hap = ha*1e12
  let hbp = hb*1e12
  let s1p = sk1*1e12
  let s2p = sk2*1e12
  echo "code $&code: high clk $&hap ckd $&hbp ck $&hcp ckb $&hdp ps, line change $&eb ps, skew $&s1p $&s2p ps, i rx $&i1 dly $&i2 buf $&i3 uA"
  * keep the worst case in the const plot (indexed writes) before the tran plot goes
  let irx[0] = i1
  let idl[0] = i2
  let ibf[0] = i3
  if ec > derr[0]
    let derr[0] = ec
  end
  if ed > derr[0]
    let derr[0] = ed
  end
  if ea > drx[0]
    let drx[0] = ea
  end
  if eb > ddl[0]
    let ddl[0] = eb
  end
  if e1 > skw[0]
    let skw[0] = e1
  end
  if e2 > skw[0]
    let skw[0] = e2
  end
  if ia > iavg[0]
    let iavg[0] = ia
  end
  destroy all
  let ci = ci + 1
end
let duty_err_ps = derr[0]
echo "duty_err_ps = $&duty_err_ps"
let skew_ps = skw[0]
echo "skew_ps = $&skew_ps"
let i_avg_ua = iavg[0]
echo "i_avg_ua = $&i_avg_ua"
let duty_rx_ps = drx[0]
echo "duty_rx_ps = $&duty_rx_ps"
let dly_dist_ps = ddl[0]
echo "dly_dist_ps = $&dly_dist_ps"
let i_rx_ua = irx[0]
echo "i_rx_ua = $&i_rx_ua"
let i_dly_ua = idl[0]
echo "i_dly_ua = $&i_dly_ua"
let i_buf_ua = ibf[0]
echo "i_buf_ua = $&i_buf_ua"
.endc
.end
