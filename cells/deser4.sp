* deser4: 1:4 deserialiser of one half of a lane (even or odd), retimed to ck200,
* plus one decimated error bit.
*
* Ports
*   d      the half's data slicer output (q of its StrongARM + SR latch); valid from
*          about 250 ps (slow) after the slicer's sampling edge for 1.25 ns
*   e      the half's error slicer output, same timing as d
*   ck     the half's sampling clock: the lane's ck for the even half, ckb for the
*          odd half (the slicers sample on its rising edge)
*   ck400  not used by this design (no connection inside); kept for the
*          architecture's port order
*   ck200  from the lane's one clk_div on ck (both halves get the same ck200)
*   q3..q0 the last four bits of the half, q3 the OLDEST, q0 the NEWEST
*   qe     the error slicer's decision for the SAME sampling instant as q0's bit
*          (e_k with d_k, k = the bit in q0); the other three e bits are dropped
*
* Shift: d and e are sampled on the FALLING edge of the ck pin, 625 ps after the
* slicer's sampling edge, in the middle of the slicer's output window (250 ps ..
* 1500 ps at slow): setup and hold margins are the window's halves less the flop's
* own setup and hold (benches/deser.sp). Shift register b0 (newest) .. b3, and be
* (e, beside b0).
* Load: q3..q0 = b3..b0 and qe = be on the RISING edge of ck200 (buffered by two
* inverters inside, l_i). q changes about 0.1-0.2 ns after l_i and holds for the
* 5 ns word: the outputs are launched by ck200, for the RTL's next ck200 edge.
*
* Word timing in the lane. Let t_r be the rising edge of the lane's ck on which
* ck200 rises. The word loaded there holds
*   even half (ck pin = ck):   q0..q3 = even bits sampled at t_r - 1.25, -2.5,
*                              -3.75, -5.0 ns
*   odd half (ck pin = ckb):   q0..q3 = odd bits sampled at t_r - 0.625, -1.875,
*                              -3.125, -4.375 ns
* so the 8 bits in order of arrival are ev.q3 od.q3 ev.q2 od.q2 ev.q1 od.q1 ev.q0
* od.q0, a contiguous byte, and the word is ready in the RTL at t_r + 5 ns (its
* next ck200 edge). Latency from a bit's slicer edge to that RTL edge: 5.625 ns
* (od.q0; 6.25 ns for ev.q0) to 10.0 ns (ev.q3). LMS pairs: ev.qe is e of the bit in ev.q0; its d(k-1)
* is od.q1. od.qe is e of the bit in od.q0; its d(k-1) is ev.q0.
*
* Why this works for both halves with one ck200: ck200 rises next to rising edges
* of ck. The even half's shift register moves on ck falling, half a period away.
* The odd half's moves on ckb falling = ck rising, the same instant, but its new
* bit is out of the register (clock-to-q about 0.2 ns) before the load edge
* arrives (ck -> ck200 in clk_div about 0.3 ns at tt, plus l_i's two inverters).
* Both cases are measured in benches/deser.sp as xfer_setup_ps (odd half: new
* word settled before the load edge) and xfer_hold_ps (even half: word still held
* after the load edge). This ties deser4 to clk_div's ck -> ck200 delay: the lane
* must feed ck and ck200 to the two deser4 with no extra buffer in either path
* beyond clk_buf's matched outputs: ck200 may arrive at most about 140 ps later or
* 150 ps earlier than clk_div makes it (the smallest slack less ~30 ps for the load
* flop's own setup or hold).
*
* Measured by benches/deser.sp (signoff sim build/dev/digital.toml deser,
* schematic, 2026-12-19), tt / slow / slow_cold / fast; d and e from ideal
* sources with 40 ps edges, ck200 from clk_div:
*   ok (5 words, both halves, errors paired and decimated as stated)  1 / 1 / 1 / 1
*   setup_margin_ps (d later than 250 ps)        330 / 310 / 310 / 340
*   hold_margin_ps  (next bit earlier than 250 ps) 836 / 827 / 827 / 845
*     i.e. d may change anywhere from -586..580 ps (tt), -577..560 ps (slow)
*     after the slicer edge; resolution 5 ps; limit 100 ps at slow
*   xfer_setup_ps (odd half)                     249 / 354 / 337 / 186
*   xfer_hold_ps  (even half)                    307 / 174 / 190 / 390
*   ck -> ck200 at the pins (load_dly_ps)        328 / 460 / 441 / 245
*   supply, one deser4                           103 / 96 / 95 / 112 uA
*     (0.08 pJ/bit of the lane's 1.6 Gb/s at tt; two per lane)
* Loads it presents: ck and ck200 about 3 fF each, d and e about 2 fF each.
*
* Flops: static master-slave, clocked-inverter input, inverter, weak clocked-inverter
* keeper. Shift flops: master open while ck is high (sample on ck falling). Load
* flops: master open while ck200 is low (sample on ck200 rising). Node names: flop
* <tag> has master nodes mx<tag> (= !D), m<tag> (= D) and slave node sx<tag> (= !Q).

.subckt deser4 d e ck ck400 ck200 q3 q2 q1 q0 qe vdd vss

* ---- local phases of the ck pin: c_i follows ck, cb_i inverted; 1/2 um drive the
* twenty clocked gates of each phase (~12 fF) with ~25 ps edges
xc1 cb_i ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xc2 cb_i ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xc3 c_i cb_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xc4 c_i cb_i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* ---- load clock from ck200: l_i follows ck200, lb_i inverted
xl1 lb_i ck200 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xl2 lb_i ck200 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xl3 l_i lb_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xl4 l_i lb_i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* ==== shift register, on ck falling: 1 / 0.6 um input stacks, 0.3 um keepers ====
* ---- s0: D = d, Q = b0 ----
xs0a s0a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs0b mxs0 cb_i s0a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs0c mxs0 c_i s0b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs0d s0b d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs0e ms0 mxs0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xs0f ms0 mxs0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xs0g s0c ms0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs0h mxs0 c_i s0c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs0i mxs0 cb_i s0d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs0j s0d ms0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs0k s0e ms0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs0l sxs0 c_i s0e vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs0m sxs0 cb_i s0f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs0n s0f ms0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs0o b0 sxs0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xs0p b0 sxs0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs0q s0g b0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs0r sxs0 cb_i s0g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs0s sxs0 c_i s0h vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs0t s0h b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- s1: D = b0, Q = b1 ----
xs1a s1a b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs1b mxs1 cb_i s1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs1c mxs1 c_i s1b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs1d s1b b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs1e ms1 mxs1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xs1f ms1 mxs1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xs1g s1c ms1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs1h mxs1 c_i s1c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs1i mxs1 cb_i s1d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs1j s1d ms1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs1k s1e ms1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs1l sxs1 c_i s1e vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs1m sxs1 cb_i s1f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs1n s1f ms1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs1o b1 sxs1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xs1p b1 sxs1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs1q s1g b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs1r sxs1 cb_i s1g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs1s sxs1 c_i s1h vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs1t s1h b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- s2: D = b1, Q = b2 ----
xs2a s2a b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs2b mxs2 cb_i s2a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs2c mxs2 c_i s2b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs2d s2b b1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs2e ms2 mxs2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xs2f ms2 mxs2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xs2g s2c ms2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs2h mxs2 c_i s2c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs2i mxs2 cb_i s2d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs2j s2d ms2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs2k s2e ms2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs2l sxs2 c_i s2e vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs2m sxs2 cb_i s2f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs2n s2f ms2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs2o b2 sxs2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xs2p b2 sxs2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs2q s2g b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs2r sxs2 cb_i s2g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs2s sxs2 c_i s2h vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs2t s2h b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- s3: D = b2, Q = b3 ----
xs3a s3a b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs3b mxs3 cb_i s3a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs3c mxs3 c_i s3b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs3d s3b b2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs3e ms3 mxs3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xs3f ms3 mxs3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xs3g s3c ms3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs3h mxs3 c_i s3c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs3i mxs3 cb_i s3d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs3j s3d ms3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs3k s3e ms3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs3l sxs3 c_i s3e vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xs3m sxs3 cb_i s3f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs3n s3f ms3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs3o b3 sxs3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xs3p b3 sxs3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xs3q s3g b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs3r sxs3 cb_i s3g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xs3s sxs3 c_i s3h vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xs3t s3h b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- se: D = e, Q = be ----
xsea sea e vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xseb mxse cb_i sea vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsec mxse c_i seb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xsed seb e vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xsee mse mxse vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xsef mse mxse vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xseg sec mse vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xseh mxse c_i sec vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xsei mxse cb_i sed vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsej sed mse vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsek see mse vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsel sxse c_i see vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsem sxse cb_i sef vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xsen sef mse vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xseo be sxse vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xsep be sxse vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xseq seg be vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xser sxse cb_i seg vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xses sxse c_i seh vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xset seh be vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ==== load register, on ck200 rising: slave inverter 0.8 / 1.6 um drives q and its
* 20 fF wire with ~60 ps edges at tt ====
* ---- q0: D = b0, Q = q0 ----
xq0a q0a b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq0b mxq0 l_i q0a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq0c mxq0 lb_i q0b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq0d q0b b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq0e mq0 mxq0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xq0f mq0 mxq0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xq0g q0c mq0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq0h mxq0 lb_i q0c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq0i mxq0 l_i q0d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq0j q0d mq0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq0k q0e mq0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq0l sxq0 lb_i q0e vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq0m sxq0 l_i q0f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq0n q0f mq0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq0o q0 sxq0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
xq0p q0 sxq0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xq0q q0g q0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq0r sxq0 l_i q0g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq0s sxq0 lb_i q0h vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq0t q0h q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- q1: D = b1, Q = q1 ----
xq1a q1a b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq1b mxq1 l_i q1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq1c mxq1 lb_i q1b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq1d q1b b1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq1e mq1 mxq1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xq1f mq1 mxq1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xq1g q1c mq1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq1h mxq1 lb_i q1c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq1i mxq1 l_i q1d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq1j q1d mq1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq1k q1e mq1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq1l sxq1 lb_i q1e vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq1m sxq1 l_i q1f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq1n q1f mq1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq1o q1 sxq1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
xq1p q1 sxq1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xq1q q1g q1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq1r sxq1 l_i q1g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq1s sxq1 lb_i q1h vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq1t q1h q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- q2: D = b2, Q = q2 ----
xq2a q2a b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq2b mxq2 l_i q2a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq2c mxq2 lb_i q2b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq2d q2b b2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq2e mq2 mxq2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xq2f mq2 mxq2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xq2g q2c mq2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq2h mxq2 lb_i q2c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq2i mxq2 l_i q2d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq2j q2d mq2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq2k q2e mq2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq2l sxq2 lb_i q2e vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq2m sxq2 l_i q2f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq2n q2f mq2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq2o q2 sxq2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
xq2p q2 sxq2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xq2q q2g q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq2r sxq2 l_i q2g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq2s sxq2 lb_i q2h vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq2t q2h q2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- q3: D = b3, Q = q3 ----
xq3a q3a b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq3b mxq3 l_i q3a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq3c mxq3 lb_i q3b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq3d q3b b3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq3e mq3 mxq3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xq3f mq3 mxq3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xq3g q3c mq3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq3h mxq3 lb_i q3c vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq3i mxq3 l_i q3d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq3j q3d mq3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq3k q3e mq3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq3l sxq3 lb_i q3e vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xq3m sxq3 l_i q3f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq3n q3f mq3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xq3o q3 sxq3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
xq3p q3 sxq3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xq3q q3g q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq3r sxq3 l_i q3g vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xq3s sxq3 lb_i q3h vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xq3t q3h q3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- qe: D = be, Q = qe ----
xqea qea be vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xqeb mxqe l_i qea vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xqec mxqe lb_i qeb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xqed qeb be vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xqee mqe mxqe vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xqef mqe mxqe vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xqeg qec mqe vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xqeh mxqe lb_i qec vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xqei mxqe l_i qed vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xqej qed mqe vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xqek qee mqe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xqel sxqe lb_i qee vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xqem sxqe l_i qef vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xqen qef mqe vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xqeo qe sxqe vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
xqep qe sxqe vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xqeq qeg qe vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xqer sxqe l_i qeg vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xqes sxqe lb_i qeh vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xqet qeh qe vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* wire load, removed when drawn: each q to the lane's RTL input (~100 um)
cw3 q3 vss 20f
cw2 q2 vss 20f
cw1 q1 vss 20f
cw0 q0 vss 20f
cwe qe vss 20f

.ends deser4
