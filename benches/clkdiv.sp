clkdiv: clk_div divides 800 MHz by 2, 4, 8 after a synchronous reset, from two start states
* Two dividers on one ck: xa starts in state 000, xb in 111 (forced by .ic).
* Both run free for two cycles; rst is high for the ck rising edges at 4.05 and
* 5.3 ns and low from 5.925 ns. The retimed reset inside (rr) is high after 4.05
* and low after 6.55 ns, so the state is 000 from 5.3 ns and all three outputs of
* both dividers must rise together on the edge at 7.8 ns (t_k). Then 16 cycles are checked mid-cycle
* against the down count 111, 110, ... 000, 111 (ck400 = b0, ck200 = b1,
* ck100 = b2), and every output is checked low during reset.
* Prints: ok, i_avg_ua (xa alone, over two ck100 periods after reset, its own
* supply), dly400_ps / dly200_ps / dly100_ps (ck rising at t_k to each output's
* rising 50 % crossing, into the cell's own wire loads plus 6 fF of deser4 pins).

.include cells/clk_div.sp

vsup vdd 0 {vdd}
* xa on its own supply so that its current is measured alone
vsa vdda 0 {vdd}

* ck as clk_buf delivers it: 800 MHz, 40 ps edges
vck ck 0 pulse(0 {vdd} 0.3n 40p 40p 585p 1.25n)
* rst changes on ck falling edges: high from 3.425 ns to 5.925 ns
vrst rst 0 pwl(0 0 3.405n 0 3.445n {vdd} 5.905n {vdd} 5.945n 0)

xa ck rst a400 a200 a100 vdda 0 clk_div
xb ck rst b400 b200 b100 vdd 0 clk_div

* two deser4 clock pins on each output (about 3 fF each)
ca400 a400 0 6f
ca200 a200 0 6f
ca100 a100 0 6f
cb400 b400 0 6f
cb200 b200 0 6f
cb100 b100 0 6f

* start states: xa = 000, xb = 111 (slave, master and their inverted nodes)
.ic v(xa.b0)=0 v(xa.sx0)={vdd} v(xa.m0)=0 v(xa.mx0)={vdd}
+ v(xa.b1)=0 v(xa.sx1)={vdd} v(xa.m1)=0 v(xa.mx1)={vdd}
+ v(xa.b2)=0 v(xa.sx2)={vdd} v(xa.m2)=0 v(xa.mx2)={vdd}
+ v(xb.b0)={vdd} v(xb.sx0)=0 v(xb.m0)={vdd} v(xb.mx0)=0
+ v(xb.b1)={vdd} v(xb.sx1)=0 v(xb.m1)={vdd} v(xb.mx1)=0
+ v(xb.b2)={vdd} v(xb.sx2)=0 v(xb.m2)={vdd} v(xb.mx2)=0

.control
set num_threads=1
tran 5p 30n
* delays from ck's 7th rising edge (t_k = 7.8 ns) to the outputs' first rise after it
meas tran tk when v(ck)=0.6 rise=7
meas tran t400 when v(a400)=0.6 rise=1 from=7.7n
meas tran t200 when v(a200)=0.6 rise=1 from=7.7n
meas tran t100 when v(a100)=0.6 rise=1 from=7.7n
meas tran ia avg i(vsa) from=7.8n to=27.8n
let dly400_ps = (t400 - tk) * 1e12
let dly200_ps = (t200 - tk) * 1e12
let dly100_ps = (t100 - tk) * 1e12
let i_avg_ua = -ia * 1e6
echo "i_avg_ua = $&i_avg_ua"
echo "dly400_ps = $&dly400_ps"
echo "dly200_ps = $&dly200_ps"
echo "dly100_ps = $&dly100_ps"
linearize v(vdd) v(a400) v(a200) v(a100) v(b400) v(b200) v(b100)
let dt = 5e-12
let vd = v(vdd)[100]
let hi = 0.7 * vd
let lo = 0.3 * vd
let nerr = 0
* during reset (7.0 ns) every output is low
let i = floor(7.0e-9 / dt + 0.5)
if v(a400)[i] gt lo
  let nerr = nerr + 1
end
if v(a200)[i] gt lo
  let nerr = nerr + 1
end
if v(a100)[i] gt lo
  let nerr = nerr + 1
end
if v(b400)[i] gt lo
  let nerr = nerr + 1
end
if v(b200)[i] gt lo
  let nerr = nerr + 1
end
if v(b100)[i] gt lo
  let nerr = nerr + 1
end
* 16 cycles after release, sampled 0.625 ns after each ck rising edge
let n = 0
repeat 16
  let st = 7 - (n % 8)
  let e0 = st % 2
  let e1 = floor(st / 2) % 2
  let e2 = floor(st / 4) % 2
  let i = floor((7.8e-9 + n * 1.25e-9 + 0.625e-9) / dt + 0.5)
  let g0 = v(a400)[i] gt hi
  let g1 = v(a200)[i] gt hi
  let g2 = v(a100)[i] gt hi
  let h0 = v(b400)[i] gt hi
  let h1 = v(b200)[i] gt hi
  let h2 = v(b100)[i] gt hi
  let l0 = v(a400)[i] lt lo
  let l1 = v(a200)[i] lt lo
  let l2 = v(a100)[i] lt lo
  let k0 = v(b400)[i] lt lo
  let k1 = v(b200)[i] lt lo
  let k2 = v(b100)[i] lt lo
  if e0 eq 1
    let nerr = nerr + (1 - g0) + (1 - h0)
  else
    let nerr = nerr + (1 - l0) + (1 - k0)
  end
  if e1 eq 1
    let nerr = nerr + (1 - g1) + (1 - h1)
  else
    let nerr = nerr + (1 - l1) + (1 - k1)
  end
  if e2 eq 1
    let nerr = nerr + (1 - g2) + (1 - h2)
  else
    let nerr = nerr + (1 - l2) + (1 - k2)
  end
  let n = n + 1
end
let ok = nerr eq 0
echo "nerr = $&nerr"
echo "ok = $&ok"
.endc

.end
