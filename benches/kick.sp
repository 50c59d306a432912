kick bench: slicer kickback at the summer output, clocked against held slicers
* ============================================================================
* kick -- slicer kickback at the summer output
* ============================================================================
* Prints:
*   kick_mv          worst |v(outp) - v(outn)| of the clocked copy less that of the held
*                    copy, from the clock's 0 % (15 ps before its 50 % crossing, the
*                    sampling instant) to 20 ps after the instant, over the cases and the
*                    last two of four edges
*   kick_instant_mv  the same at the sampling instant alone
*   notch_mv         the same from 20 ps before to 40 ps after the instant
*   kick_data_mv, kick_err_mv  kick_mv with the other slicer held (which slicer kicks)
*   out_mv_N         the held copy's differential output in case N (the level it met)
* Two copies of one half: summer with its tap and xt_gm branches (codes 0), 10 fF of
* route on each output, the data slicer on thr_trim and the error slicer on thr_dac, as
* rx_half wires them. One copy is clocked at 800 MHz, the other's clock is held low, so
* the difference is the kick alone. The summer's input is DC in each case, so both copies
* settle to the same output and nothing but the clock separates them.
* Cases (summer input, error slicer level): near zero with level +200 mV, +0.12 V and
* -0.12 V (about +-215 mV out) with the level at +200 and at -200 mV (level code 83).

.include cells/summer.sp
.include cells/xt_gm.sp
.include cells/dfe_tap.sp
.include cells/idac.sp
.include cells/slicer.sp
.include cells/thr_dac.sp
.include cells/thr_trim.sp

* ---- one half: summer, branches, both slicers ------------------------------------
.subckt half inp inn ckd cke l7 l6 l5 l4 l3 l2 l1 l0 ls outp outn d e vdd
iref vdd ibn 20u
xd   ibn ibn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
vxc  xc  0   0.85
xs   inp inn outp outn xtp xtn ibn vdd 0 summer
xtap 0 vdd 0 outp outn ttail vdd 0 dfe_tap
xgl  xc xc xtn xtp tl vdd 0 xt_gm
xgr  xc xc xtn xtp tr vdd 0 xt_gm
xit  0 0 0 0 0 0 ibn ttail vdd 0 idac
xil  0 0 0 0 0 0 ibn tl vdd 0 idac k=2
xir  0 0 0 0 0 0 ibn tr vdd 0 idac k=2
crp  outp 0 10f
crn  outn 0 10f
xthd 0 0 0 0 0 0 thd_p thd_n vdd 0 thr_trim
xsld outp outn thd_p thd_n ckd d db vdd 0 slicer
xthe 0 0 0 0 0 0 l7 l6 l5 l4 l3 l2 l1 l0 ls the_p the_n vdd 0 thr_dac
xsle outp outn the_p the_n cke e eb vdd 0 slicer
* next stage: deser4 on both, the odd summer's tap on d
cd   d   0 4f
ce   e   0 2f
.ends half

vdd vdd 0 {vdd}

* ---- summer input, level code, clocks ------------------------------------------------
vdin vdin 0 dc 0
bip  inp 0 v = 0.85 + v(vdin)/2
bin  inn 0 v = 0.85 - v(vdin)/2
vlw  wl 0 dc 83
vls  ls 0 dc 0
bl7 l7 0 v = {vdd}*(floor((v(wl) + 0.5)/128) - 2*floor((v(wl) + 0.5)/256))
bl6 l6 0 v = {vdd}*(floor((v(wl) + 0.5)/64) - 2*floor((v(wl) + 0.5)/128))
bl5 l5 0 v = {vdd}*(floor((v(wl) + 0.5)/32) - 2*floor((v(wl) + 0.5)/64))
bl4 l4 0 v = {vdd}*(floor((v(wl) + 0.5)/16) - 2*floor((v(wl) + 0.5)/32))
bl3 l3 0 v = {vdd}*(floor((v(wl) + 0.5)/8) - 2*floor((v(wl) + 0.5)/16))
bl2 l2 0 v = {vdd}*(floor((v(wl) + 0.5)/4) - 2*floor((v(wl) + 0.5)/8))
bl1 l1 0 v = {vdd}*(floor((v(wl) + 0.5)/2) - 2*floor((v(wl) + 0.5)/4))
bl0 l0 0 v = {vdd}*(floor((v(wl) + 0.5)/1) - 2*floor((v(wl) + 0.5)/2))
* rising 50 % crossings at 1.0 ns + k x 1.25 ns; ena/ene gate the two slicers' clocks
vck  ckr 0 pulse(0 1 0.985n 30p 30p 595p 1.25n)
vena ena 0 dc 1
vene ene 0 dc 1
bckd ckd 0 v = {vdd}*v(ckr)*v(ena)
bcke cke 0 v = {vdd}*v(ckr)*v(ene)

* ---- clocked and held copies -----------------------------------------------------------
xa inp inn ckd cke l7 l6 l5 l4 l3 l2 l1 l0 ls ap an da ea vdd half
xh inp inn 0 0 l7 l6 l5 l4 l3 l2 l1 l0 ls hp hn dh eh vdd half
.nodeset v(xa.d)=0 v(xa.db)={vdd} v(xa.e)=0 v(xa.eb)={vdd} v(xh.d)=0 v(xh.db)={vdd} v(xh.e)=0 v(xh.eb)={vdd}
.nodeset v(xa.xthd.nbt)=0.18 v(xa.xthd.vc)=0.45 v(xa.xthd.pg)=0.55 v(xa.xthd.g)=0.72 v(xa.xthd.top)=0.79
.nodeset v(xh.xthd.nbt)=0.18 v(xh.xthd.vc)=0.45 v(xh.xthd.pg)=0.55 v(xh.xthd.g)=0.72 v(xh.xthd.top)=0.79
.nodeset v(xa.xthe.nb)=0.2 v(xa.xthe.nbt)=0.18 v(xa.xthe.vc)=0.45 v(xa.xthe.pg)=0.55 v(xa.xthe.g)=0.7
.nodeset v(xh.xthe.nb)=0.2 v(xh.xthe.nbt)=0.18 v(xh.xthe.vc)=0.45 v(xh.xthe.pg)=0.55 v(xh.xthe.g)=0.7
.options itl2=10

.csparam vs={vdd}
.control
set num_threads=1
setplot const
* cases: summer input (V), level code, level sign (0 or 1)
compose cin values 0.002 0.12 (-0.12) 0.12 (-0.12)
compose clv values 83 83 83 83 83
compose csg values 0 0 1 1 0
let kw = vector(3)
let ki = vector(3)
let kn = vector(3)
let ovs = vector(5)
let ic = 0
while ic < 5
  let vi = cin[ic]
  let lv = clv[ic]
  let sg = csg[ic]*vs
  alter vdin dc = $&vi
  alter vlw dc = $&lv
  alter vls dc = $&sg
  let im = 0
  while im < 3
    let ea = 1
    let ee = 1
    if im = 1
      let ee = 0
    end
    if im = 2
      let ea = 0
    end
    alter vena dc = $&ea
    alter vene dc = $&ee
    tran 1p 4.8n 0 2p
    let tend = time[length(time) - 1]
    if tend < 4.8n - 1p
      echo "error: the transient stopped at $&tend s"
      quit 1
    end
    let kd = 1000*((v(ap) - v(an)) - (v(hp) - v(hn)))
* edges at 3.5 and 4.75 ns
    meas tran kx1 max kd from=3.485n to=3.52n
    meas tran kn1 min kd from=3.485n to=3.52n
    meas tran nx1 max kd from=3.48n to=3.54n
    meas tran nn1 min kd from=3.48n to=3.54n
    meas tran ka1 find kd at=3.5n
    meas tran kx2 max kd from=4.735n to=4.77n
    meas tran kn2 min kd from=4.735n to=4.77n
    meas tran nx2 max kd from=4.73n to=4.79n
    meas tran nn2 min kd from=4.73n to=4.79n
    meas tran ka2 find kd at=4.75n
    compose wl values ($&kx1) ($&kn1) ($&kx2) ($&kn2)
    compose nl values ($&nx1) ($&nn1) ($&nx2) ($&nn2)
    compose al values ($&ka1) ($&ka2)
    let w = vecmax(abs(wl))
    let n = vecmax(abs(nl))
    let a = vecmax(abs(al))
    let ov = 1000*(v(hp) - v(hn))
    let ovl = ov[length(ov) - 1]
    echo "case $&ic mode $&im: window $&w instant $&a notch $&n out $&ovl"
    set ws = "$&w"
    set as = "$&a"
    set ns = "$&n"
    set os = "$&ovl"
    setplot const
    destroy all
    if $ws > kw[im]
      let kw[im] = $ws
    end
    if $as > ki[im]
      let ki[im] = $as
    end
    if $ns > kn[im]
      let kn[im] = $ns
    end
    let ovs[ic] = $os
    let im = im + 1
  end
  let ic = ic + 1
end
let kick_mv = kw[0]
let kick_instant_mv = ki[0]
let notch_mv = kn[0]
let kick_data_mv = kw[1]
let kick_err_mv = kw[2]
echo "kick_mv = $&kick_mv"
echo "kick_instant_mv = $&kick_instant_mv"
echo "notch_mv = $&notch_mv"
echo "kick_data_mv = $&kick_data_mv"
echo "kick_err_mv = $&kick_err_mv"
let k = 0
while k < 5
  let o = ovs[k]
  echo "out_mv_$&k = $&o"
  let k = k + 1
end
.endc
.end
