ctle_ac: ctle and xt_shape small-signal response over the boost code
* ============================================================================
* ctle_ac -- ctle and xt_shape small-signal response over the boost code
* ============================================================================
* Pad and vmid are ideal sources (pad AC 1 V, vmid = vdd/2); ibn from an ideal
* 20 uA into the 2u/0.5u diode (doc/interfaces.md). Loads: each ctle output
* drives the main pair of both summers (2 x 20 fF), each xt_shape output the
* xt_gm input pair in each summer (2 x 20 fF), and 10 fF of route as estimate (the cells
* carry no wiring; the drawn front end's is in its extracted netlist, bench fe_tau).
* The modes' boost codes are rtl/dubxcan_pkg.sv's BOOST_LONG = 5 and
* BOOST_SHORT = 1 (design review N4); this deck names them below (LONG, SHORT).
* The coupling is measured on each channel as the lane wires it (benches/lanelib.py):
* tx_drv at every transmit pad, 150 fF of pad at both ends, rx_term at every receive
* pad. Every driver's input is held low, so it stands as its own small-signal output
* impedance; conductor 2 is driven through an AC source between its driver and its
* pad, and coupling(f) = v(victim rp3) / v(neighbour rp2). The receivers' input loads
* are left out (they move the coupling by under 0.6 % over 20 MHz-1.5 GHz at tt).
* Prints, at this corner:
*   dc_gain_db             ctle, pad -> outp-outn at 1 kHz, code 4 (middle)
*   peak_db_c0..c7         ctle gain at 800 MHz over DC at each code
*   peak_db_min, _max      the same at code 0 and code 7
*   out_cm_v, xt_cm_v      output common modes (op)
*   xt_shape_err_pct       worst |r(f)/r(800 MHz) - 1| over 50-800 MHz at the long
*                          mode's code, r = xt_shape / (coupling x ctle), long channel
*                          (design review N1, D2; budget 10 %)
*   xt_shape_err_short_pct the same on the short channel at the short mode's code
*   xt_delay_err_ps        group delay of r over 400-800 MHz, long mode's code
*   ctle_gd_ps, xt_gd_ps   group delays of ctle and xt_shape alone, 400-800 MHz
*   xt_gain_ratio          least |r| over 50-800 MHz, long mode's code; the full-scale
*                          weight over the cancelling one is this times xt_gm's
*                          code-63 weight over the summer's gain (0.8-1.0)
*   xt_rel_800             |xt_shape| / |ctle| at 800 MHz, long mode's code
.include cells/ctle.sp
.include cells/xt_shape.sp
.include cells/tx_drv.sp
.include cells/rx_term.sp
.include channel/chan_long.sp
.include channel/chan_short.sp

vdd  vdd  0 {vdd}
iref vdd  ibn 20u
xmref ibn ibn 0 0 sg13_lv_nmos w=2u l=0.5u
vmid vm   0 {vdd/2}
vpad pad  0 dc {vdd/2} ac 1
vb2  b2   0 dc 0
vb1  b1   0 dc 0
vb0  b0   0 dc 0
vcal cal  0 dc 0

xc   pad vm cop con b2 b1 b0 cal ibn vdd 0 ctle
clcp cop 0 50f
clcn con 0 50f
xx   pad vm xop xon b2 b1 b0 ibn vdd 0 xt_shape
clxp xop 0 50f
clxn xon 0 50f


* ---- coupling, long and short channels ------------------------------------------
vlo  lo   0 0
xdl1  lo  tl1 vdd 0 tx_drv
xdl2  lo  ql2 vdd 0 tx_drv
val   ql2 tl2 dc 0 ac 1
xdl3  lo  tl3 vdd 0 tx_drv
xdl4  lo  tl4 vdd 0 tx_drv
xdl5  lo  tl5 vdd 0 tx_drv
ctl1  tl1 0 150f
crl1  rl1 0 150f
ctl2  tl2 0 150f
crl2  rl2 0 150f
ctl3  tl3 0 150f
crl3  rl3 0 150f
ctl4  tl4 0 150f
crl4  rl4 0 150f
ctl5  tl5 0 150f
crl5  rl5 0 150f
xchl  tl1 tl2 tl3 tl4 tl5 rl1 rl2 rl3 rl4 rl5 0 chan_long
xrtl1  rl1 ml1 vdd 0 rx_term
xrtl2  rl2 ml2 vdd 0 rx_term
xrtl3  rl3 ml3 vdd 0 rx_term
xrtl4  rl4 ml4 vdd 0 rx_term
xrtl5  rl5 ml5 vdd 0 rx_term
xds1  lo  ts1 vdd 0 tx_drv
xds2  lo  qs2 vdd 0 tx_drv
vas   qs2 ts2 dc 0 ac 1
xds3  lo  ts3 vdd 0 tx_drv
xds4  lo  ts4 vdd 0 tx_drv
xds5  lo  ts5 vdd 0 tx_drv
cts1  ts1 0 150f
crs1  rs1 0 150f
cts2  ts2 0 150f
crs2  rs2 0 150f
cts3  ts3 0 150f
crs3  rs3 0 150f
cts4  ts4 0 150f
crs4  rs4 0 150f
cts5  ts5 0 150f
crs5  rs5 0 150f
xchs  ts1 ts2 ts3 ts4 ts5 rs1 rs2 rs3 rs4 rs5 0 chan_short
xrts1  rs1 ms1 vdd 0 rx_term
xrts2  rs2 ms2 vdd 0 rx_term
xrts3  rs3 ms3 vdd 0 rx_term
xrts4  rs4 ms4 vdd 0 rx_term
xrts5  rs5 ms5 vdd 0 rx_term

.control
set num_threads=1
set long = 5
set short = 1
op
let cmc = (v(cop) + v(con)) / 2
let cmx = (v(xop) + v(xon)) / 2
echo "out_cm_v = $&cmc"
echo "xt_cm_v = $&cmx"
let vddv = v(vdd)
set vddt = "$&vddv"
foreach code 0 1 2 3 4 5 6 7
  set v0 = 0
  set v1 = 0
  set v2 = 0
  if $code = 1 or $code = 3 or $code = 5 or $code = 7
    set v0 = $vddt
  end
  if $code = 2 or $code = 3 or $code = 6 or $code = 7
    set v1 = $vddt
  end
  if $code > 3
    set v2 = $vddt
  end
  alter vb0 dc = $v0
  alter vb1 dc = $v1
  alter vb2 dc = $v2
  ac dec 50 1k 10g
  let hc = v(cop) - v(con)
  let hx = v(xop) - v(xon)
  meas ac gdc find vdb(hc) at=1e3
  meas ac g800 find vdb(hc) at=800e6
  let pk = g800 - gdc
  echo "peak_db_c$code = $&pk"
  if $code = 0
    echo "peak_db_min = $&pk"
  end
  if $code = 7
    echo "peak_db_max = $&pk"
  end
  if $code = 4
    echo "dc_gain_db = $&gdc"
  end
  if $code = $long or $code = $short
    * r(f) = hx / (coupling x hc), against its value at 800 MHz
    if $code = $long
      let cpl = v(rl3) / v(rl2)
    else
      let cpl = v(rs3) / v(rs2)
    end
    let r = hx / (hc * cpl)
    let rre = real(r)
    let rim = imag(r)
    let rmag = mag(r)
    meas ac r8r find rre at=800e6
    meas ac r8i find rim at=800e6
    meas ac rmin min rmag from=50e6 to=800e6
    let worst = 0
    foreach fm 50e6 60e6 70e6 85e6 100e6 125e6 150e6 200e6 250e6 300e6 400e6 500e6 600e6 700e6
      meas ac rr find rre at=$fm
      meas ac ri find rim at=$fm
      let e = sqrt(((rr * r8r + ri * r8i) / (r8r^2 + r8i^2) - 1)^2 + ((ri * r8r - rr * r8i) / (r8r^2 + r8i^2))^2)
      if e > worst
        let worst = e
      end
    end
    let wpct = worst * 100
    if $code = $long
      echo "xt_shape_err_pct = $&wpct"
      echo "xt_gain_ratio = $&rmin"
      let phc = unwrap(ph(hc))
      let phx = unwrap(ph(hx))
      let phr = unwrap(ph(r))
      meas ac pc4 find phc at=400e6
      meas ac pc8 find phc at=800e6
      meas ac px4 find phx at=400e6
      meas ac px8 find phx at=800e6
      meas ac pr4 find phr at=400e6
      meas ac pr8 find phr at=800e6
      let gdc_ps = -(pc8 - pc4) / (2 * pi * 400e6) * 1e12
      let gdx_ps = -(px8 - px4) / (2 * pi * 400e6) * 1e12
      let derr = -(pr8 - pr4) / (2 * pi * 400e6) * 1e12
      echo "ctle_gd_ps = $&gdc_ps"
      echo "xt_gd_ps = $&gdx_ps"
      echo "xt_delay_err_ps = $&derr"
      let rel = mag(hx) / mag(hc)
      meas ac rel8 find rel at=800e6
      echo "xt_rel_800 = $&rel8"
    else
      echo "xt_shape_err_short_pct = $&wpct"
    end
  end
end
.endc
.end
