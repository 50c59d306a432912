* clk_div: divides the lane's ck by 2, 4 and 8 (ck400, ck200, ck100).
*
* A synchronous 3-bit DOWN counter (b2 b1 b0): every flop is clocked by ck, so the
* three outputs come out of identical flops and identical buffers with no ripple
* skew. Counting down, 000 -> 111 makes all three outputs rise on the same ck edge,
* so every rising edge of ck100 is also one of ck200 and of ck400, and every rising
* edge of ck200 is one of ck400.
*   ck400 = b0, ck200 = b1, ck100 = b2 (50 % duty, each high for half its period).
* rst (high active) is synchronous. It is first retimed by one flop on ck (rr), so
* that the three counter flops always see the same reset value: rst comes from
* the logic's 100 MHz domain, asynchronous to this lane's delayed ck, and a rst
* edge next to a ck edge could otherwise reset some bits and not others. With rr
* a late rst only moves the start by one ck cycle. Timing: rst high at rising ck
* edge k makes rr high after edge k and the state 000 (all outputs low) after edge
* k+1. The first edge k at which rst is sampled low makes rr low after it; edge
* k+1 then takes the counter to 111: ck400, ck200 and ck100 all rise on edge k+1.
* All lanes share rst, so all lanes' dividers start in one phase (to one ck cycle
* where rst's release falls between two lanes' ck edges).
* Measured by benches/clkdiv.sp (signoff sim build/dev/digital.toml clkdiv,
* schematic, 2026-12-19), tt / slow / slow_cold / fast: ok = 1 at all four (both
* start states); ck rise -> ck400 / ck200 / ck100 rise (into the wire loads here
* plus 6 fF): 345/331/290, 484/467/411, 464/447/393, 257/245/214 ps (ck100 is
* 40-75 ps ahead of ck400: less fan-out on b2); supply 121 / 113 / 113 / 131 uA
* (0.09 pJ/bit of the lane's 1.6 Gb/s at tt). deser4's ck -> ck200 transfer relies
* on this ck -> ck200 delay (see cells/deser4.sp).
* Loads it presents: ck about 6 fF, rst about 2 fF.
*
* Flops: static master-slave, clocked-inverter input, inverter, weak clocked-inverter
* keeper (positive edge; master transparent while ck is low). Clock phases ck_i /
* ckb_i are made here from ck by two inverters.
*
* Next state (the retimed reset rr folded into each gate):
*   n0 = NOR(rr, b0)
*   n1 = NOT(rr + b1.!b0 + !b1.b0)                  = !rr . (b1 XNOR b0)
*   n2 = NOT(rr + b2.!b0.!b1 + !b2.(b0 + b1))       = !rr . (b2 XOR (!b0.!b1))
* Node names: flop k has master nodes mxk (= !D), mk (= D) and slave nodes sxk
* (= !b_k), bk (= b_k).

.subckt clk_div ck rst ck400 ck200 ck100 vdd vss

* ---- local clock phases: 2 um n, 4 um p drive the 16 clocked gates of each phase
* (~18 fF) with ~25 ps edges
xci1 ckb_i ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xci2 ckb_i ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xci3 ck_i ckb_i vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xci4 ck_i ckb_i vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* ---- flop r: retimes rst; D = rst, Q = rr (same sizes as the counter flops) ----
xfra fra rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xfrb mxr ck_i fra vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xfrc mxr ckb_i frb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xfrd frb rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xfre mr mxr vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xfrf mr mxr vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xfrg frc mr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xfrh mxr ckb_i frc vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xfri mxr ck_i frd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xfrj frd mr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xfrk fre mr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xfrl sxr ckb_i fre vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xfrm sxr ck_i frf vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xfrn frf mr vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* rr drives the three next-state gates (~4 fF)
xfro rr sxr vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xfrp rr sxr vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xfrq frg rr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xfrr sxr ck_i frg vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xfrs sxr ckb_i frh vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xfrt frh rr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- next-state logic ----
* n0 = NOR(rr, b0): 2-high p stack, 1 um each, drives one flop input (~2 fF)
xg01 g0a rr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xg02 n0 b0 g0a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xg03 n0 rr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xg04 n0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* n1 = !rr . XNOR(b1, b0): pull-down rr | b1.!b0 | !b1.b0 (2-high n, 0.7 um)
xg11 n1 rr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xg12 n1 b1 g1a vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
xg13 g1a sx0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
xg14 n1 sx1 g1b vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
xg15 g1b b0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
* pull-up: rr_p in series with (b1 | !b0) in series with (!b1 | b0): 3-high p, 1.2 um
xg16 g1c rr vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xg17 g1d b1 g1c vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xg18 g1d sx0 g1c vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xg19 n1 sx1 g1d vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xg1a n1 b0 g1d vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
* n2 = !rr . (b2 XOR (!b0.!b1)): pull-down rr | b2.!b0.!b1 | !b2.(b0 + b1)
xg21 n2 rr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xg22 n2 b2 g2a vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
xg23 g2a sx0 g2b vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
xg24 g2b sx1 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
xg25 n2 sx2 g2c vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
xg26 g2c b0 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
xg27 g2c b1 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
* pull-up (dual): rr_p -- (b2 | !b0 | !b1) -- (!b2 | b0.b1): up to 4-high p, 1.5 um;
* the path has a whole ck period (1.25 ns), the stack costs ~60 ps at slow
xg28 g2d rr vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xg29 g2e b2 g2d vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xg2a g2e sx0 g2d vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xg2b g2e sx1 g2d vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xg2c n2 sx2 g2e vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xg2d g2f b0 g2e vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xg2e n2 b1 g2f vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1

* ---- flop 0: D = n0, Q = b0 ----
* master input clocked inverter (on while ck low): 0.6/1.0 um, stacked pair
xf0a f0a n0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf0b mx0 ck_i f0a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf0c mx0 ckb_i f0b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf0d f0b n0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* master inverter
xf0e m0 mx0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xf0f m0 mx0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* master keeper (on while ck high): minimum width, long enough to be overdriven
xf0g f0c m0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf0h mx0 ckb_i f0c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf0i mx0 ck_i f0d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xf0j f0d m0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* slave input clocked inverter (on while ck high)
xf0k f0e m0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf0l sx0 ckb_i f0e vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf0m sx0 ck_i f0f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf0n f0f m0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* slave inverter: b0 drives the logic (5 gates) and the output buffer: 0.6/1.2 um
xf0o b0 sx0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xf0p b0 sx0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* slave keeper (on while ck low)
xf0q f0g b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf0r sx0 ck_i f0g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf0s sx0 ckb_i f0h vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xf0t f0h b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- flop 1: D = n1, Q = b1 (same sizes as flop 0) ----
xf1a f1a n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf1b mx1 ck_i f1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf1c mx1 ckb_i f1b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf1d f1b n1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf1e m1 mx1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xf1f m1 mx1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xf1g f1c m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf1h mx1 ckb_i f1c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf1i mx1 ck_i f1d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xf1j f1d m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xf1k f1e m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf1l sx1 ckb_i f1e vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf1m sx1 ck_i f1f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf1n f1f m1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf1o b1 sx1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xf1p b1 sx1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf1q f1g b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf1r sx1 ck_i f1g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf1s sx1 ckb_i f1h vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xf1t f1h b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- flop 2: D = n2, Q = b2 (same sizes as flop 0) ----
xf2a f2a n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf2b mx2 ck_i f2a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf2c mx2 ckb_i f2b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf2d f2b n2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf2e m2 mx2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xf2f m2 mx2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xf2g f2c m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf2h mx2 ckb_i f2c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf2i mx2 ck_i f2d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xf2j f2d m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xf2k f2e m2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf2l sx2 ckb_i f2e vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xf2m sx2 ck_i f2f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf2n f2f m2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf2o b2 sx2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xf2p b2 sx2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xf2q f2g b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf2r sx2 ck_i f2g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xf2s sx2 ckb_i f2h vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xf2t f2h b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- output buffers: identical for the three outputs so that their edges align.
* Each drives two deser4 inputs (~6 fF) or the RTL's clock input plus its wire;
* 1.5/3 um gives ~40 ps edges into 40 fF at slow.
xb0a o0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xb0b o0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xb0c ck400 o0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1
xb0d ck400 o0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xb1a o1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xb1b o1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xb1c ck200 o1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1
xb1d ck200 o1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xb2a o2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xb2b o2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xb2c ck100 o2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1
xb2d ck100 o2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
* o_k = !b_k, so each output is b_k.

* wire load, removed when drawn: ck400 runs to both deser4 of the lane (~150 um)
cw0 ck400 vss 20f
* wire load, removed when drawn: ck200 runs to both deser4 and to the lane's FIFO
cw1 ck200 vss 30f
* wire load, removed when drawn: ck100 runs to the lane's RTL edge
cw2 ck100 vss 30f

.ends clk_div
