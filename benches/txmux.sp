txmux: tx_mux2 serialises two 800 Mb/s streams to 1.6 Gb/s, and forwards the clock
* xd: data mux. d_e and d_o are fixed 16-bit patterns that change 80 ps after each
* rising edge of ck (the serialiser's clock-to-q), 40 ps edges. Launch edges
* t_k = 1.0 ns + k x 1.25 ns, k = 0..15.
* Expected on y (tx_mux2 header): o(k) while ck is low after t_k, then e(k) while ck
* is high from t_(k+1); the line sequence is o0 e0 o1 e1 ...
* xc: clock-lane mux, d_e = 1, d_o = 0: y must be ck with the data's delay.
* Both drive 20 fF (tx_drv's input) on top of the cell's own 10 fF wire load.
* Prints: ok (every bit k = 1..15 of both streams right on y, sampled in the middle
* of its half period; xc high while ck high and low while ck low), edge_ps (worst
* 10-90 % rise or fall at y, both instances), dly_ps (ck -> y of xc),
* clk_skew_ps (worst |data y edge - clock y edge| on the same ck edge, rising on
* a ck rise, falling on a ck fall), clk_duty_err_ps (xc's high time - 625 ps),
* i_avg_ua (xd's own supply over the 16 launches).

.include cells/tx_mux2.sp

vsup vdd 0 {vdd}
vsd vddd 0 {vdd}

* 800 MHz clock pair from the TX clock buffer: 40 ps edges, 50 % crossing of ck
* rising at 1.0 ns + k x 1.25 ns
vck ck 0 pulse(0 {vdd} 0.98n 40p 40p 585p 1.25n)
vckb ckb 0 pulse({vdd} 0 0.98n 40p 40p 585p 1.25n)

* even: 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0   odd: 0 1 1 0 1 0 0 0 1 1 0 1 1 1 0 0
vde d_e 0 pwl(0 0 1.060n 0 1.100n {vdd} 2.310n {vdd} 2.350n 0 3.560n 0 3.600n {vdd}
+ 6.060n {vdd} 6.100n 0 8.560n 0 8.600n {vdd} 9.810n {vdd} 9.850n 0 11.060n 0
+ 11.100n {vdd} 14.810n {vdd} 14.850n 0 18.560n 0 18.600n {vdd} 19.810n {vdd} 19.850n 0)
vdo d_o 0 pwl(0 0 2.310n 0 2.350n {vdd} 4.810n {vdd} 4.850n 0 6.060n 0 6.100n {vdd}
+ 7.310n {vdd} 7.350n 0 11.060n 0 11.100n {vdd} 13.560n {vdd} 13.600n 0 14.810n 0
+ 14.850n {vdd} 18.560n {vdd} 18.600n 0)

xd d_e d_o ck ckb yd vddd 0 tx_mux2
xc vdd 0 ck ckb yc vdd 0 tx_mux2

* tx_drv's input
cld yd 0 20f
clc yc 0 20f

.control
set num_threads=1
tran 2p 23n
let vd = v(vdd)[10]
let vh = 0.5 * vd
let v10 = 0.1 * vd
let v90 = 0.9 * vd
* ck -> y delay of the clock lane (ck rise 5 at 6.0 ns)
meas tran tck when v(ck)=$&vh rise=5
meas tran tyc when v(yc)=$&vh rise=1 from=6.0n
let dly_ps = (tyc - tck) * 1e12
* data vs clock: y rises on the ck rise at 2.25 ns (o0 = 0 -> e0 = 1) and falls
* on the ck fall at 5.375 ns (e2 = 1 -> o3 = 0)
meas tran td1 when v(yd)=$&vh rise=1 from=2.2n
meas tran tc1 when v(yc)=$&vh rise=1 from=2.2n
meas tran td2 when v(yd)=$&vh fall=1 from=5.3n
meas tran tc2 when v(yc)=$&vh fall=1 from=5.3n
let sk1 = abs(td1 - tc1) * 1e12
let sk2 = abs(td2 - tc2) * 1e12
let clk_skew_ps = sk1
if sk2 gt sk1
  let clk_skew_ps = sk2
end
* clock duty
meas tran thi trig v(yc) val=$&vh td=5.9n rise=1 targ v(yc) val=$&vh td=5.9n fall=1
let clk_duty_err_ps = thi * 1e12 - 625
* edges at y: three rises and three falls of each instance
meas tran rd2 trig v(yd) val=$&v10 rise=2 targ v(yd) val=$&v90 rise=2
meas tran rd4 trig v(yd) val=$&v10 rise=4 targ v(yd) val=$&v90 rise=4
meas tran rd6 trig v(yd) val=$&v10 rise=6 targ v(yd) val=$&v90 rise=6
meas tran fd2 trig v(yd) val=$&v90 fall=2 targ v(yd) val=$&v10 fall=2
meas tran fd4 trig v(yd) val=$&v90 fall=4 targ v(yd) val=$&v10 fall=4
meas tran fd6 trig v(yd) val=$&v90 fall=6 targ v(yd) val=$&v10 fall=6
meas tran rc5 trig v(yc) val=$&v10 rise=5 targ v(yc) val=$&v90 rise=5
meas tran fc5 trig v(yc) val=$&v90 fall=5 targ v(yc) val=$&v10 fall=5
let edges = vector(8)
let edges[0] = rd2
let edges[1] = rd4
let edges[2] = rd6
let edges[3] = fd2
let edges[4] = fd4
let edges[5] = fd6
let edges[6] = rc5
let edges[7] = fc5
let edge_ps = maximum(edges) * 1e12
meas tran isd avg i(vsd) from=1.0n to=21.0n
let i_avg_ua = -isd * 1e6
echo "dly_ps = $&dly_ps"
echo "clk_skew_ps = $&clk_skew_ps"
echo "clk_duty_err_ps = $&clk_duty_err_ps"
echo "edge_ps = $&edge_ps"
echo "i_avg_ua = $&i_avg_ua"
* bit check, sampled a quarter period after each select edge plus the ck -> y delay
let dlys = tyc - tck
set dls = "$&dlys"
set vds = "$&vd"
linearize v(vdd) v(yd) v(yc)
let dlys = $dls
let vd = $vds
let dt = 2e-12
compose ev values 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0
compose ov values 0 1 1 0 1 0 0 0 1 1 0 1 1 1 0 0
let hi = 0.7 * vd
let lo = 0.3 * vd
let nerr = 0
let k = 1
repeat 15
  let tk = 1.0e-9 + k * 1.25e-9
  * o(k) while ck low after t_k
  let i = floor((tk + 0.625e-9 + dlys + 0.3125e-9) / dt + 0.5)
  if ov[k] eq 1
    let nerr = nerr + (v(yd)[i] lt hi)
  else
    let nerr = nerr + (v(yd)[i] gt lo)
  end
  let nerr = nerr + (v(yc)[i] gt lo)
  * e(k) while ck high from t_(k+1)
  let i = floor((tk + 1.25e-9 + dlys + 0.3125e-9) / dt + 0.5)
  if ev[k] eq 1
    let nerr = nerr + (v(yd)[i] lt hi)
  else
    let nerr = nerr + (v(yd)[i] gt lo)
  end
  let nerr = nerr + (v(yc)[i] lt hi)
  let k = k + 1
end
let ok = nerr eq 0
echo "nerr = $&nerr"
echo "ok = $&ok"
.endc

.end
