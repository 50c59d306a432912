* tx_mux2: half-rate 2:1 mux, 2 x 800 Mb/s -> 1.6 Gb/s, CMOS out to tx_drv.
*
* y carries the EVEN bit while ck is high and the ODD bit while ck is low.
* d_e and d_o both change just after a rising edge of ck (launch edge t0). Both are
* sampled on the FALLING edge t0 + 625 ps, the middle of their 1.25 ns window,
* so neither input races a clock edge:
*   even: latch le1 (transparent ck high) then latch le2 (transparent ck low, holds
*         while ck is high): d_e launched at t0 is on y from t0 + 1.25 ns (next
*         rising edge) to t0 + 1.875 ns. The extra latch le1 is there because a
*         single latch transparent on ck low would close at the rising edge t0,
*         at the very moment d_e changes (hold race against the serialiser's
*         clock-to-q).
*   odd:  latch lo (transparent ck high, holds while ck is low): d_o launched at t0
*         is on y from t0 + 625 ps to t0 + 1.25 ns.
*   So the line order is ... o(k), e(k), o(k+1), e(k+1) ..., where (e(k), o(k))
*   are launched on the same rising edge t0: the odd bit of a pair leaves first.
*   Latency from the launch edge to the start of the bit on y (plus the ck -> y
*   delay): odd 625 ps (1 UI), even 1.25 ns (2 UI).
* Every y edge is started by a ck or ckb edge through the select stage (the
* latched bits are settled by then), so with d_e = 1, d_o = 0 (clock lane) y is ck
* with exactly the data's ck -> y delay: the forwarded clock leaves with the data.
* ck, ckb: from the TX clock buffer, complementary (skew <= 10 ps). A skew only
* makes the mux node m float or fight for that long; y is unaffected beyond it.
*
* Latches: clocked-inverter input, inverter, weak clocked-inverter keeper (static,
* so the cell holds its state with the clock stopped).
* Select: two tristate inverters onto m (even on ck high, odd on ck low), then one
* output inverter: y = even latch output while ck high, odd latch output while ck low.
*
* Edge budget: y 10-90 % <= 120 ps into tx_drv's input (20 fF) plus the wire load
* here (10 fF). Measured by benches/txmux.sp (signoff sim build/dev/digital.toml
* txmux, schematic, 2026-12-19), tt / slow / slow_cold / fast:
*   edge_ps          66.5 / 92.8 / 80.2 / 49.5      (limit 120)
*   ck -> y delay    125 / 174 / 164 / 95 ps
*   data vs forwarded-clock edge skew <= 0.5 ps; forwarded clock duty error
*   -0.8 / -3.7 / -0.5 / -4.3 ps; supply current 55 / 51 / 51 / 58 uA (0.04 pJ/bit
*   at tt; the ck/ckb gate load is clk_buf's).

.subckt tx_mux2 d_e d_o ck ckb y vdd vss

* ---- le1: even master, transparent while ck high; xe1 = !d_e, e1 = d_e ----
* input clocked inverter (on when ck = 1): 0.5 n / 0.8 p in stacks, drives ~2 fF
xe1a e1a d_e vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xe1b xe1 ckb e1a vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xe1c xe1 ck e1b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xe1d e1b d_e vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* latch inverter
xe1e e1 xe1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xe1f e1 xe1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* keeper (on when ck = 0): minimum devices, overdriven by the input stage
xe1g e1c e1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xe1h xe1 ck e1c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xe1i xe1 ckb e1d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xe1j e1d e1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- le2: even slave, transparent while ck low; xe2 = !e1, e2 = d_e ----
xe2a e2a e1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xe2b xe2 ck e2a vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xe2c xe2 ckb e2b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xe2d e2b e1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* latch inverter: drives the select stage's gates (1.5 n + 4 p um, ~6 fF)
xe2e e2 xe2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xe2f e2 xe2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* keeper (on when ck = 1)
xe2g e2c e2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xe2h xe2 ckb e2c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xe2i xe2 ck e2d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xe2j e2d e2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- lo: odd latch, transparent while ck high; xo1 = !d_o, o1 = d_o ----
xo1a o1a d_o vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xo1b xo1 ckb o1a vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xo1c xo1 ck o1b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xo1d o1b d_o vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* latch inverter: same drive as le2's, same load
xo1e o1 xo1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xo1f o1 xo1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* keeper (on when ck = 0)
xo1g o1c o1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xo1h xo1 ck o1c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xo1i xo1 ckb o1d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xo1j o1d o1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- select: m = !e2 while ck high, m = !o1 while ck low ----
* tristate inverters in 2-stacks, 1.6 n / 4 p um (p 2.5x n: the p stack must
* pull m up as fast as the n stack pulls it down, else the forwarded clock's duty
* moves); they drive the output inverter's 8.5 um of gate (~10 fF) with ~25 ps
* edges. Data devices sit nearest m and clock devices at the rails: a stack node
* between m and a clock device would carry the last bit's charge onto m when the
* clock opens it (11 ps of data-dependent y delay at tt in the first cut); here
* the inner nodes are reset by the clock device each cycle or tied to m.
xs1a s1a ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xs1b m e2 s1a vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xs1c m e2 s1b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
xs1d s1b ck vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
xs2a s2a ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xs2b m o1 s2a vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xs2c m o1 s2b vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
xs2d s2b ckb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1

* ---- output inverter: 2.5 n / 6 p um drive 20 fF (tx_drv) + 10 fF wire with
* <= 80 ps 10-90 % edges at slow (budget 120 ps); p 2.4x n for equal rise and fall
xoa y m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
xob y m vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1

* wire load, removed when drawn: y to tx_drv's input, ~50 um
cw y vss 10f

.ends tx_mux2
