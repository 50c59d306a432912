deser: deser4 for the even half (ck) and the odd half (ckb), loaded on ck200 from clk_div
* One clk_div on ck makes ck400/ck200 (their real delay and wire loads). Two deser4:
* xev gets ck on its ck pin (even half), xod gets ckb (odd half); both the same
* ck400/ck200. d_e and e_e change tx after each rising edge of ck (the even slicer's
* sampling edge), d_o and e_o tx after each rising edge of ckb; nominal tx = 250 ps
* (the slicer's t_cq at slow), 40 ps edges. Bits k = 0..25: even bit k is sampled at
* t_k = 1.0 ns + k x 1.25 ns, odd bit k at t_k + 625 ps. Data: PRBS7, fixed seeds
* (0x5a even, 0x33 odd). Errors: e = 1 on even bits 10 and 15, odd bits 13 and 19.
* rst is high for the edges t_0 .. t_2 and released before t_3; clk_div retimes it
* by one cycle, so ck200 rises at the edges t_r, r = 4, 8, ...
* Expected (deser4 header): after the ck200 rise at t_r, q0..q3 = bits r-1..r-4 of
* the half, qe = e of bit r-1. So errors 15 (even) and 19 (odd) must show in the
* words r = 16 and 20, and errors 10 and 13 must not show (decimated away).
* At nominal tx the words r = 4 .. 20 are checked (ok), sampled at t_r + 2.5 ns.
* Sweep: tx is moved later (setup side, 7 bisection steps in 250..900 ps) and
* earlier (hold side, 7 steps in -900..250 ps), each run checking words r = 4 .. 12
* of both halves; setup_margin_ps = latest passing tx - 250 ps, hold_margin_ps =
* 250 ps - earliest passing tx (how much earlier the next bit may arrive; bit k's
* window ends when bit k+1 arrives), resolution 5 ps; the passing window is also
* printed as win_lo_ps .. win_hi_ps.
* The ck -> ck200 transfer inside deser4 (nominal run): xfer_setup_ps = load edge
* (xod.l_i rise) - last change of xod's shift-register output b0 before it (odd
* half, words r = 4 and 8: a fall and a rise); xfer_hold_ps = first change of
* xev's b0 after the load edge xev.l_i - that edge (even half, words 16 and 20).
* Each must cover the load flop's own setup or hold (about 30 ps).
* Prints: ok, setup_margin_ps, hold_margin_ps, win_lo_ps, win_hi_ps, i_avg_ua (xev
* alone, own supply, over words r = 8 .. 20 at nominal tx), load_dly_ps (ck rise ->
* ck200 rise at the deser pins, word r = 16), xfer_setup_ps, xfer_hold_ps.
* q_tcq_min_ps and q_tcq_max_ps (nominal run): ck200 rise at the deser pins -> each
* q0..q3 and qe that changes there, smallest and largest over the words r = 4 .. 20
* of both halves; they bound the input delays of the logic's rx_q* ports.

.include cells/clk_div.sp
.include cells/deser4.sp

.param tx=250p

vsup vdd 0 {vdd}
vsev vddev 0 {vdd}

* 800 MHz from clk_buf: ck rises (50 %) at 1.0 ns + k x 1.25 ns, ckb opposite
vck ck 0 pulse(0 {vdd} 0.98n 40p 40p 585p 1.25n)
vckb ckb 0 pulse({vdd} 0 0.98n 40p 40p 585p 1.25n)
* rst high for the edges t_0 .. t_2, low from 4.125 ns (on a falling edge of ck)
vrst rst 0 pwl(0 {vdd} 4.105n {vdd} 4.145n 0)

xdiv ck rst ck400 ck200 ck100 vdd 0 clk_div

* bits 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1
vde d_e 0 pwl(0 {vdd} {1.0n+2*1.25n+tx-20p} {vdd} {1.0n+2*1.25n+tx+20p} 0
+ {1.0n+3*1.25n+tx-20p} 0 {1.0n+3*1.25n+tx+20p} {vdd}
+ {1.0n+7*1.25n+tx-20p} {vdd} {1.0n+7*1.25n+tx+20p} 0
+ {1.0n+8*1.25n+tx-20p} 0 {1.0n+8*1.25n+tx+20p} {vdd}
+ {1.0n+10*1.25n+tx-20p} {vdd} {1.0n+10*1.25n+tx+20p} 0
+ {1.0n+13*1.25n+tx-20p} 0 {1.0n+13*1.25n+tx+20p} {vdd}
+ {1.0n+15*1.25n+tx-20p} {vdd} {1.0n+15*1.25n+tx+20p} 0
+ {1.0n+16*1.25n+tx-20p} 0 {1.0n+16*1.25n+tx+20p} {vdd}
+ {1.0n+17*1.25n+tx-20p} {vdd} {1.0n+17*1.25n+tx+20p} 0
+ {1.0n+19*1.25n+tx-20p} 0 {1.0n+19*1.25n+tx+20p} {vdd}
+ {1.0n+20*1.25n+tx-20p} {vdd} {1.0n+20*1.25n+tx+20p} 0
+ {1.0n+21*1.25n+tx-20p} 0 {1.0n+21*1.25n+tx+20p} {vdd}
+ {1.0n+24*1.25n+tx-20p} {vdd} {1.0n+24*1.25n+tx+20p} 0
+ {1.0n+25*1.25n+tx-20p} 0 {1.0n+25*1.25n+tx+20p} {vdd})
* bits 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0
vee e_e 0 pwl(0 0 {1.0n+10*1.25n+tx-20p} 0 {1.0n+10*1.25n+tx+20p} {vdd}
+ {1.0n+11*1.25n+tx-20p} {vdd} {1.0n+11*1.25n+tx+20p} 0
+ {1.0n+15*1.25n+tx-20p} 0 {1.0n+15*1.25n+tx+20p} {vdd}
+ {1.0n+16*1.25n+tx-20p} {vdd} {1.0n+16*1.25n+tx+20p} 0)
* bits 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0
vdo d_o 0 pwl(0 {vdd} {1.625n+1*1.25n+tx-20p} {vdd} {1.625n+1*1.25n+tx+20p} 0
+ {1.625n+2*1.25n+tx-20p} 0 {1.625n+2*1.25n+tx+20p} {vdd}
+ {1.625n+3*1.25n+tx-20p} {vdd} {1.625n+3*1.25n+tx+20p} 0
+ {1.625n+4*1.25n+tx-20p} 0 {1.625n+4*1.25n+tx+20p} {vdd}
+ {1.625n+5*1.25n+tx-20p} {vdd} {1.625n+5*1.25n+tx+20p} 0
+ {1.625n+7*1.25n+tx-20p} 0 {1.625n+7*1.25n+tx+20p} {vdd}
+ {1.625n+12*1.25n+tx-20p} {vdd} {1.625n+12*1.25n+tx+20p} 0
+ {1.625n+13*1.25n+tx-20p} 0 {1.625n+13*1.25n+tx+20p} {vdd}
+ {1.625n+14*1.25n+tx-20p} {vdd} {1.625n+14*1.25n+tx+20p} 0
+ {1.625n+18*1.25n+tx-20p} 0 {1.625n+18*1.25n+tx+20p} {vdd}
+ {1.625n+21*1.25n+tx-20p} {vdd} {1.625n+21*1.25n+tx+20p} 0
+ {1.625n+24*1.25n+tx-20p} 0 {1.625n+24*1.25n+tx+20p} {vdd}
+ {1.625n+25*1.25n+tx-20p} {vdd} {1.625n+25*1.25n+tx+20p} 0)
* bits 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0 0 0
veo e_o 0 pwl(0 0 {1.625n+13*1.25n+tx-20p} 0 {1.625n+13*1.25n+tx+20p} {vdd}
+ {1.625n+14*1.25n+tx-20p} {vdd} {1.625n+14*1.25n+tx+20p} 0
+ {1.625n+19*1.25n+tx-20p} 0 {1.625n+19*1.25n+tx+20p} {vdd}
+ {1.625n+20*1.25n+tx-20p} {vdd} {1.625n+20*1.25n+tx+20p} 0)

xev d_e e_e ck ck400 ck200 ev_q3 ev_q2 ev_q1 ev_q0 ev_qe vddev 0 deser4
xod d_o e_o ckb ck400 ck200 od_q3 od_q2 od_q1 od_q0 od_qe vdd 0 deser4

* the slicers' SR latches drive d and e: no extra load beyond the deser4 inputs;
* the RTL inputs on q are inside the cell's wire loads

.control
set num_threads=1
set lo_s = 250e-12
set hi_s = 900e-12
set lo_h = -900e-12
set hi_h = 250e-12
set okn = 0
set itv = 0
repeat 15
  let it = $itv
  let txv = 250e-12
  if it ge 1
    let txv = ($lo_s + $hi_s) / 2
  end
  if it ge 8
    let txv = ($lo_h + $hi_h) / 2
  end
  set txs = "$&txv"
  alterparam tx = $txs
  reset
  if $itv eq 0
    tran 20p 28.6n
    let vd = v(vdd)[10]
    let vh = 0.5 * vd
    meas tran iev avg i(vsev) from=11.0n to=26.0n
    meas tran tr16 when v(ck)=$&vh rise=17
    meas tran tl16 when v(ck200)=$&vh rise=1 from=20.9n
    let i_avg_ua = -iev * 1e6
    let load_dly_ps = (tl16 - tr16) * 1e12
    meas tran lo4 when v(xod.l_i)=$&vh rise=1 from=6.0n
    meas tran bo4 when v(xod.b0)=$&vh cross=1 from=5.95n
    meas tran lo8 when v(xod.l_i)=$&vh rise=1 from=11.0n
    meas tran bo8 when v(xod.b0)=$&vh cross=1 from=10.95n
    meas tran le16 when v(xev.l_i)=$&vh rise=1 from=21.0n
    meas tran be16 when v(xev.b0)=$&vh cross=1 from=21.0n
    meas tran le20 when v(xev.l_i)=$&vh rise=1 from=26.0n
    meas tran be20 when v(xev.b0)=$&vh cross=1 from=26.0n
    let xs1 = (lo4 - bo4) * 1e12
    let xs2 = (lo8 - bo8) * 1e12
    let xh1 = (be16 - le16) * 1e12
    let xh2 = (be20 - le20) * 1e12
    let xfer_setup_ps = xs1
    if xs2 lt xs1
      let xfer_setup_ps = xs2
    end
    let xfer_hold_ps = xh1
    if xh2 lt xh1
      let xfer_hold_ps = xh2
    end
    echo "i_avg_ua = $&i_avg_ua"
    echo "load_dly_ps = $&load_dly_ps"
    echo "xfer_setup_ps = $&xfer_setup_ps"
    echo "xfer_hold_ps = $&xfer_hold_ps"
    let q_tcq_min_ps = 1e6
    let q_tcq_max_ps = -1e6
    let wq = 4
    repeat 5
      let tw = 1.0e-9 + wq * 1.25e-9 - 0.1e-9
      meas tran tqk when v(ck200)=$&vh rise=1 from=$&tw
      let tqa = tqk + 1.0e-9
      foreach qn ev_q0 ev_q1 ev_q2 ev_q3 ev_qe od_q0 od_q1 od_q2 od_q3 od_qe
        meas tran qold find v($qn) at=$&tqk
        meas tran qnew find v($qn) at=$&tqa
        if abs(qnew - qold) gt vh
          meas tran tqc when v($qn)=$&vh cross=1 from=$&tqk
          let tcq = (tqc - tqk) * 1e12
          if tcq lt q_tcq_min_ps
            let q_tcq_min_ps = tcq
          end
          if tcq gt q_tcq_max_ps
            let q_tcq_max_ps = tcq
          end
        end
      end
      let wq = wq + 4
    end
    echo "q_tcq_min_ps = $&q_tcq_min_ps"
    echo "q_tcq_max_ps = $&q_tcq_max_ps"
    set rmx = 20
  else
    tran 20p 18.6n
    set rmx = 12
  end
  linearize v(vdd) v(ev_q0) v(ev_q1) v(ev_q2) v(ev_q3) v(ev_qe) v(od_q0) v(od_q1) v(od_q2) v(od_q3) v(od_qe)
  let it = $itv
  let txv = $txs
  let dt = 20e-12
  let vd = v(vdd)[10]
  let hi = 0.7 * vd
  let lo = 0.3 * vd
  compose ebits values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1
  compose obits values 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0
  compose eerr values 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0
  compose oerr values 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 0 0 0 0 0 0
  let nerr = 0
  let nchk = 0
  let rmax = $rmx
  let r = 4
  repeat 5
    if r le rmax
      let i = floor((1.0e-9 + r * 1.25e-9 + 2.5e-9) / dt + 0.5)
      let x = ebits[r-1]
      let nerr = nerr + (x eq 1) * (v(ev_q0)[i] lt hi) + (x eq 0) * (v(ev_q0)[i] gt lo)
      let x = ebits[r-2]
      let nerr = nerr + (x eq 1) * (v(ev_q1)[i] lt hi) + (x eq 0) * (v(ev_q1)[i] gt lo)
      let x = ebits[r-3]
      let nerr = nerr + (x eq 1) * (v(ev_q2)[i] lt hi) + (x eq 0) * (v(ev_q2)[i] gt lo)
      let x = ebits[r-4]
      let nerr = nerr + (x eq 1) * (v(ev_q3)[i] lt hi) + (x eq 0) * (v(ev_q3)[i] gt lo)
      let x = eerr[r-1]
      let nerr = nerr + (x eq 1) * (v(ev_qe)[i] lt hi) + (x eq 0) * (v(ev_qe)[i] gt lo)
      let x = obits[r-1]
      let nerr = nerr + (x eq 1) * (v(od_q0)[i] lt hi) + (x eq 0) * (v(od_q0)[i] gt lo)
      let x = obits[r-2]
      let nerr = nerr + (x eq 1) * (v(od_q1)[i] lt hi) + (x eq 0) * (v(od_q1)[i] gt lo)
      let x = obits[r-3]
      let nerr = nerr + (x eq 1) * (v(od_q2)[i] lt hi) + (x eq 0) * (v(od_q2)[i] gt lo)
      let x = obits[r-4]
      let nerr = nerr + (x eq 1) * (v(od_q3)[i] lt hi) + (x eq 0) * (v(od_q3)[i] gt lo)
      let x = oerr[r-1]
      let nerr = nerr + (x eq 1) * (v(od_qe)[i] lt hi) + (x eq 0) * (v(od_qe)[i] gt lo)
      let nchk = nchk + 10
    end
    let r = r + 4
  end
  let pass = nerr eq 0
  let txp = txv * 1e12
  echo "sweep tx_ps $&txp nerr $&nerr of $&nchk"
  if it eq 0
    set okn = "$&pass"
  end
  if it ge 1
    if it le 7
      if pass eq 1
        set lo_s = "$&txv"
      else
        set hi_s = "$&txv"
      end
    end
  end
  if it ge 8
    if pass eq 1
      set hi_h = "$&txv"
    else
      set lo_h = "$&txv"
    end
  end
  let it = it + 1
  set itv = "$&it"
end
let ok = $okn
let win_lo_ps = $hi_h * 1e12
let win_hi_ps = $lo_s * 1e12
let setup_margin_ps = win_hi_ps - 250
let hold_margin_ps = 250 - win_lo_ps
echo "ok = $&ok"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "win_lo_ps = $&win_lo_ps"
echo "win_hi_ps = $&win_hi_ps"
.endc

.end
