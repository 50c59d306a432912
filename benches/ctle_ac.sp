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
* Prints, at this corner:
*   dc_gain_db             ctle, pad -> outp-outn at 1 kHz, code 4 (middle)
*   peak_db_c0..c7         ctle gain at 800 MHz over DC at each code
*   peak_db_min, _max      the same at code 0 and code 7
*   out_cm_v, xt_cm_v      output common modes (op)
*   xt_delay_err_ps        group delay over 400-800 MHz of xt_shape minus ctle,
*                          long mode's code
*   xt_rel_800             |xt_shape| / |ctle| at 800 MHz, long mode's code
*   xt_shape_err_pct       worst |r(f)/r(800 MHz) - 1| over 50-800 MHz at the
*                          long mode's code, r = xt_shape / (j f x ctle)
*                          (design review N1; budget 10 %)
*   xt_shape_err_short_pct the same at the short mode's code
.include cells/ctle.sp
.include cells/xt_shape.sp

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
    * r(f) = hx / (j f hc), against its value at 800 MHz
    let fr = frequency
    let r = hx / (hc * j(1) * fr)
    let rre = real(r)
    let rim = imag(r)
    meas ac r8r find rre at=800e6
    meas ac r8i find rim at=800e6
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
      let phc = unwrap(ph(hc))
      let phx = unwrap(ph(hx))
      meas ac pc4 find phc at=400e6
      meas ac pc8 find phc at=800e6
      meas ac px4 find phx at=400e6
      meas ac px8 find phx at=800e6
      let gdc_ps = -(pc8 - pc4) / (2 * pi * 400e6) * 1e12
      let gdx_ps = -(px8 - px4) / (2 * pi * 400e6) * 1e12
      let derr = gdx_ps - gdc_ps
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
