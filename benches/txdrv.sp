txdrv: tx_drv output resistance, pad edges and supply current
* Three copies of tx_drv, each with its own supply source:
*  xup  a held at vdd  -> pull-up Rout   (pad into 50 ohm at vdd/2)
*  xdn  a held at vss  -> pull-down Rout
*  xtr  a alternating at 1.6 Gb/s (0101..), pad into 50 ohm at vdd/2 + 150 fF
* Rout = voltage across the driver / line current, at the driven DC level.
.include cells/tx_drv.sp

vmid vmid 0 {vdd/2}
vss vss 0 0

vdup vddu 0 {vdd}
vaup au 0 {vdd}
xup au padu vddu vss tx_drv
rlu padu vmid 50

vddn vddd 0 {vdd}
vadn ad 0 0
xdn ad padd vddd vss tx_drv
rld padd vmid 50

* 1.6 Gb/s alternating: 625 ps UI, period 1.25 ns.  The input edge is the
* tx_mux2 budget's slowest (120 ps 10-90 %, i.e. 150 ps ramp).
vdtr vddt 0 {vdd}
vatr at 0 pulse(0 {vdd} 1n 150p 150p 475p 1.25n)
xtr at padt vddt vss tx_drv
rlt padt vmid 50
clt padt 0 150f

.control
set num_threads=1
op
let vhi = v(padu)
let vlo = v(padd)
let iup = (v(padu) - v(vmid))/50
let idn = (v(vmid) - v(padd))/50
let rup = (v(vddu) - v(padu))/iup
let rdn = v(padd)/idn
let mis = 200*abs(rup - rdn)/(rup + rdn)
echo "vpad_hi_v = $&vhi"
echo "vpad_lo_v = $&vlo"
echo "rout_up_ohm = $&rup"
echo "rout_dn_ohm = $&rdn"
echo "rout_mismatch_pct = $&mis"
let l10 = vlo + 0.1*(vhi - vlo)
let l90 = vlo + 0.9*(vhi - vlo)
let l50 = vlo + 0.5*(vhi - vlo)
let vh = v(vmid)
let vdc = v(vddt)
set l10 = $&l10
set l90 = $&l90
set l50 = $&l50
set vh = $&vh
set vdc = $&vdc
tran 1p 12n
* edges of the 6th cycle (settled), rising and falling
meas tran tr10 when v(padt)=$l10 rise=6
meas tran tr90 when v(padt)=$l90 rise=6
meas tran tf90 when v(padt)=$l90 fall=6
meas tran tf10 when v(padt)=$l10 fall=6
meas tran ta50 when v(at)=$vh rise=6
meas tran tp50 when v(padt)=$l50 rise=6
meas tran tb50 when v(at)=$vh fall=6
meas tran tq50 when v(padt)=$l50 fall=6
* supply current over four whole periods
meas tran iavg avg i(vdtr) from=6n to=11n
* input charge over the 6th rising input edge (7.25-7.40 ns) -> input capacitance
meas tran qin integ i(vatr) from=7.2n to=7.6n
let trise = (tr90 - tr10)*1e12
let tfall = (tf10 - tf90)*1e12
let edge = trise
if tfall > trise
  let edge = tfall
end
let tpd = (tp50 - ta50)*1e12
let tpdf = (tq50 - tb50)*1e12
let skew = tpd - tpdf
let iua = -iavg*1e6
let cin = -qin/$vdc*1e15
echo "rise_ps = $&trise"
echo "fall_ps = $&tfall"
echo "edge_ps = $&edge"
echo "tpd_rise_ps = $&tpd"
echo "tpd_fall_ps = $&tpdf"
echo "tpd_skew_ps = $&skew"
echo "i_avg_ua = $&iua"
echo "cin_a_ff = $&cin"
.endc
.end
