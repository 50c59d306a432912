* Behavioural stand-ins for the lane's cells: the first lane was closed on these before
* each block was swapped for its transistor cell under cells/. Same names and ports as
* the cells. Ideal sources and RC; they carry no energy figure and no corner.
* Logic threshold vdd/2; a CMOS output is an ideal source behind 200 ohm and a wire load.

.subckt tx_mux2 d_e d_o ck ckb y vdd vss
by yi vss v = v(ck,vss) > v(vdd,vss)/2 ? v(d_e,vss) : v(d_o,vss)
ry yi y 200
cy y vss 30f
.ends tx_mux2

.subckt tx_drv a pad vdd vss
* 50 ohm source, 30 ps edge
bd di vss v = v(a,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0
rd di dj 100
cd dj vss 0.2p
ed dk vss dj vss 1
ro dk pad 50
.ends tx_drv

.subckt rx_term pad vmid vdd vss
r1 vdd pad 100
r2 pad vss 100
rm1 vdd vmid 20k
rm2 vmid vss 20k
cm vmid vss 2p
.ends rx_term

.subckt bias_gen ibn vdd vss
vb ibn vss 0.5
.ends bias_gen

* CTLE: high shelf (zero 300 MHz, pole 1.5 GHz) then 0.85 V output CM, gain 1
.subckt ctle inp inn outp outn b2 b1 b0 cal ibn vdd vss
ed x vss inp inn 1
r1 x y 1k
c1 x y 0.53p
r2 y vss 1k
eo z vss y vss 2
ro z w 100
co w vss 1p
ep outp vss vol='0.85 + 0.5*v(w)'
en outn vss vol='0.85 - 0.5*v(w)'
.ends ctle

* crosstalk shaper: the same shelf, times a high-pass (DC zero, pole 1.2 GHz)
.subckt xt_shape ap an outp outn b2 b1 b0 ibn vdd vss
ed x vss ap an 1
r1 x y 1k
c1 x y 0.53p
r2 y vss 1k
eo z vss y vss 2
ch z h 1p
rh h vss 133
ro h w 100
co w vss 1p
ep outp vss vol='0.85 + 0.5*v(w)'
en outn vss vol='0.85 - 0.5*v(w)'
.ends xt_shape

* summer: 1.5 x gain, 0.75 V CM, 500 ohm per side loads where branch currents add
.subckt summer inp inn outp outn ibn vdd vss
gp outp vss cur='0.5e-3 - 1.5e-3*v(inp,inn)'
gn outn vss cur='0.5e-3 + 1.5e-3*v(inp,inn)'
rp outp vl 500
rn outn vl 500
vl vl vss 1.0
cp outp vss 60f
cn outn vss 60f
.ends summer

* idac: iout node carries the code as a voltage, 1 V = 64 LSB (behavioural shortcut:
* xt_gm and dfe_tap read it as their tail current, 10 uA an LSB)
.subckt idac c5 c4 c3 c2 c1 c0 iref iout vdd vss
bi iout vss v = (32*(v(c5)>0.6) + 16*(v(c4)>0.6) + 8*(v(c3)>0.6) + 4*(v(c2)>0.6) + 2*(v(c1)>0.6) + (v(c0)>0.6))/64
.ends idac

.subckt xt_gm inp inn outp outn itail vdd vss
* gm = itail/0.2 V
gp outp vss cur='v(itail)*64*10e-6*(0.5 + 2.5*v(inp,inn))'
gn outn vss cur='v(itail)*64*10e-6*(0.5 - 2.5*v(inp,inn))'
.ends xt_gm

.subckt dfe_tap dp dn outp outn itail vdd vss
gp outp vss cur='v(itail)*64*10e-6*(v(dp,vss) > 0.6 ? 1 : 0)'
gn outn vss cur='v(itail)*64*10e-6*(v(dp,vss) > 0.6 ? 0 : 1)'
.ends dfe_tap

* thr_dac: threshold in volts on thp-thn; trim two's complement 1.5 mV, level 1.25 mV
.subckt thr_dac t5 t4 t3 t2 t1 t0 l7 l6 l5 l4 l3 l2 l1 l0 ls thp thn vdd vss
bt thp vss v = 1.5e-3*(-32*(v(t5)>0.6) + 16*(v(t4)>0.6) + 8*(v(t3)>0.6) + 4*(v(t2)>0.6) + 2*(v(t1)>0.6) + (v(t0)>0.6))
+ + 1.25e-3*(1 - 2*(v(ls)>0.6))*(128*(v(l7)>0.6) + 64*(v(l6)>0.6) + 32*(v(l5)>0.6) + 16*(v(l4)>0.6) + 8*(v(l3)>0.6) + 4*(v(l2)>0.6) + 2*(v(l1)>0.6) + (v(l0)>0.6))
vn thn vss 0
.ends thr_dac

* slicer: samples (inp - inn) - (thp - thn) on ck's rising edge, holds one period (XSPICE)
.subckt slicer inp inn thp thn ck q qb vdd vss
bd dd vss v = v(inp,inn) - v(thp,thn) > 0 ? 1 : 0
ad [dd] [ddd] adc1
ac [ck] [ckd] adc1
af ddd ckd NULL NULL qd qbd dff1
ao [qd qbd] [qi qbi] dac1
rq qi q 200
rb qbi qb 200
cq q vss 20f
cb qb vss 20f
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dff1 d_dff(clk_delay=150p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dac1 dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends slicer

.subckt clk_rx pad ck vdd vss
rf pad m 20k
cf m vss 5p
bc ci vss v = v(pad,vss) > v(m,vss) ? v(vdd,vss) : 0
rc ci ck 200
cc ck vss 20f
.ends clk_rx

* delay line: 200 ps + 8 ps a code
.subckt dly_line in out c6 c5 c4 c3 c2 c1 c0 vdd vss
bc code vss v = 64*(v(c6)>0.6) + 32*(v(c5)>0.6) + 16*(v(c4)>0.6) + 8*(v(c3)>0.6) + 4*(v(c2)>0.6) + 2*(v(c1)>0.6) + (v(c0)>0.6)
ai [in] [ind] adc1
ad ind outd dly1
ao [outd] [oi] dac1
ro oi out 200
co out vss 20f
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dly1 d_buffer(rise_delay=200p fall_delay=200p)
.model dac1 dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends dly_line

.subckt clk_buf in ck ckb vdd vss
bk ki vss v = v(in,vss) > 0.6 ? 1.2 : 0
bb bi vss v = v(in,vss) > 0.6 ? 0 : 1.2
rk ki ck 200
rb bi ckb 200
ck ck vss 20f
cb ckb vss 20f
.ends clk_buf

.subckt clk_div ck rst ck400 ck200 ck100 vdd vss
ai [ck rst] [ckd rstd] adc1
a1 q1b ckd NULL rstd q1 q1b dff1
a2 q2b q1b NULL rstd q2 q2b dff1
a3 q3b q2b NULL rstd q3 q3b dff1
ao [q1 q2 q3] [o1 o2 o3] dac1
r1 o1 ck400 200
r2 o2 ck200 200
r3 o3 ck100 200
c1 ck400 vss 10f
c2 ck200 vss 10f
c3 ck100 vss 10f
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dff1 d_dff(clk_delay=30p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dac1 dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends clk_div

* deser4: shift on ck; q3 newest ... q0 oldest loaded on ck200's rising edge; qe is e of
* the newest bit (q3)
.subckt deser4 d e ck ck400 ck200 q3 q2 q1 q0 qe vdd vss
ai [d e ck ck200] [dd ed ckd c2d] adc1
a1 dd ckd NULL NULL s0 s0b dff1
a2 s0 ckd NULL NULL s1 s1b dff1
a3 s1 ckd NULL NULL s2 s2b dff1
a4 s2 ckd NULL NULL s3 s3b dff1
a5 ed ckd NULL NULL se seb dff1
a11 s0 c2d NULL NULL w3 w3b dff1
a12 s1 c2d NULL NULL w2 w2b dff1
a13 s2 c2d NULL NULL w1 w1b dff1
a14 s3 c2d NULL NULL w0 w0b dff1
a15 se c2d NULL NULL we web dff1
ao [w3 w2 w1 w0 we] [q3 q2 q1 q0 qe] dac1
.model adc1 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dff1 d_dff(clk_delay=30p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dac1 dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends deser4
