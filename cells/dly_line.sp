* dly_line: the lane's clock delay line, 7-bit code c6..c0 (MSB first).
*
* Ports: in out c6 c5 c4 c3 c2 c1 c0 vdd vss
*   in   CMOS clock from the clock lane's clk_rx (800 MHz)
*   out  CMOS clock to clk_buf; NON-INVERTING (out follows in): 34 inversions in all
*   c6..c0  binary delay code, 1 = vdd; the delay rises monotonically with the code
*
* Structure (design review R4): input inverter, 32 identical loaded inverters in 8 groups
* of four, output inverter. The three MSBs c6..c4 are decoded to a thermometer t1..t7;
* segment tj switches 16 unit loads in group j (4 on each of its inverters),
* group 8 carries the binary bits c3..c0 (c3 2+2+2+2, c2 1+1+1+1, c1 1+1, c0 1 unit).
* The segment's first inverter is driven by the previous, loaded group (always on when tj
* switches); the 4 always-on units on the input inverter's node give segment t1 the same
* input edge, so all seven segments are equal (the first cut's 15-unit segments, 4 4 4 3,
* alternated +6/-2 ps at segment boundaries at slow: not monotonic).
* A unit load is a transmission gate (both edges see the whole capacitor) in series with
* a cap_cmim to vss. Every weight is spread over odd and even inverters, so it adds about
* the same delay to the rising and the falling edge: the line's duty distortion stays
* small at every code. At most 4 units an inverter keep each node's edge short of the
* 625 ps half period at slow (a first cut with 8 units an inverter shrank the clock's
* high pulse to 190 ps at slow, code 112).
* Codes are static during a measurement; the logic steps them one LSB per ck200 cycle.
*
* Sizes: inverter n 0.8u / p 1.5u (the kit's PMOS is strong; 1.5u makes the duty change the same
* at codes 0 and 127, 1.3u and 1.4u shrank the high time by 4 and 2 ps more at 127 than at 0
* at tt); unit: TG n 0.2u / p 0.4u, cap_cmim 1.3u x 1.3u (the kit's minimum area
* 1.3 um2, 2.5 fF): one LSB 7.5 ps on average at fast (range 952 ps, benches/delay.sp).
.subckt dly_line in out c6 c5 c4 c3 c2 c1 c0 vdd vss
* ---- thermometer decoder of c6..c4, and complements for the TGs (static logic,
* ---- minimum-ish devices: the codes are quasi-static)
* t1 = c6|c5|c4
xd1a n1 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1b n1 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1c n1 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1d n1 c6 p1a vdd sg13_lv_pmos w=0.9u l=0.13u
xd1e p1a c5 p1b vdd sg13_lv_pmos w=0.9u l=0.13u
xd1f p1b c4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
* t2 = c6|c5
xd2a n2 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2b n2 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2c n2 c6 p2a vdd sg13_lv_pmos w=0.6u l=0.13u
xd2d p2a c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* t3 = c6 | c5&c4 (AOI21)
xd3a n3 c5 q3a vss sg13_lv_nmos w=0.6u l=0.13u
xd3b q3a c4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xd3c n3 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3d n3 c6 p3a vdd sg13_lv_pmos w=0.9u l=0.13u
xd3e p3a c5 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xd3f p3a c4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
* t4 = c6
xd4a n4 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd4b n4 c6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* t5 = c6&(c5|c4) (OAI21)
xd5a n5 c6 q5a vss sg13_lv_nmos w=0.6u l=0.13u
xd5b q5a c5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xd5c q5a c4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xd5d n5 c6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd5e n5 c5 p5a vdd sg13_lv_pmos w=0.9u l=0.13u
xd5f p5a c4 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
* t6 = c6&c5
xd6a n6 c6 q6a vss sg13_lv_nmos w=0.6u l=0.13u
xd6b q6a c5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xd6c n6 c6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd6d n6 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* t7 = c6&c5&c4
xd7a n7 c6 q7a vss sg13_lv_nmos w=0.9u l=0.13u
xd7b q7a c5 q7b vss sg13_lv_nmos w=0.9u l=0.13u
xd7c q7b c4 vss vss sg13_lv_nmos w=0.9u l=0.13u
xd7d n7 c6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd7e n7 c5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd7f n7 c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* nj = complement of tj; tj = inverter of nj

xi1n t1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p t1 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi2n t2 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p t2 n2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi3n t3 n3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3p t3 n3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi4n t4 n4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4p t4 n4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi5n t5 n5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi5p t5 n5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi6n t6 n6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi6p t6 n6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xi7n t7 n7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi7p t7 n7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* binary bits: kb = complement, kt = buffered true
xb0n c0b c0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb0p c0b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xb0m c0t c0b vss vss sg13_lv_nmos w=0.3u l=0.13u
xb0q c0t c0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xb1n c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb1p c1b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xb1m c1t c1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xb1q c1t c1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xb2n c2b c2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb2p c2b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xb2m c2t c2b vss vss sg13_lv_nmos w=0.3u l=0.13u
xb2q c2t c2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xb3n c3b c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3p c3b c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xb3m c3t c3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3q c3t c3b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* ---- the line
* input inverter: isolates the shared clk net from the loaded chain
xin_n s0 in vss vss sg13_lv_nmos w=0.8u l=0.13u
xin_p s0 in vdd vdd sg13_lv_pmos w=1.35u l=0.13u  $ p sets the line's duty offset with clk_rx's edges at its input (1.3u: +3 ps, 1.4u: -4 ps at tt)
* 4 units always on at s0: segment t1 sees the same loaded input edge as t2..t7
xu0n s0 vdd u0 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu0p s0 vss u0 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu0c u0 vss cap_cmim w=1.3u l=1.3u m=4
* stage 1: group 1, segment t1, 4 units
xs1n s1 s0 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs1p s1 s0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu1n s1 t1 u1 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu1p s1 n1 u1 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu1c u1 vss cap_cmim w=1.3u l=1.3u m=4
* stage 2: group 1, segment t1, 4 units
xs2n s2 s1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs2p s2 s1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu2n s2 t1 u2 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu2p s2 n1 u2 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu2c u2 vss cap_cmim w=1.3u l=1.3u m=4
* stage 3: group 1, segment t1, 4 units
xs3n s3 s2 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs3p s3 s2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu3n s3 t1 u3 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu3p s3 n1 u3 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu3c u3 vss cap_cmim w=1.3u l=1.3u m=4
* stage 4: group 1, segment t1, 4 units
xs4n s4 s3 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs4p s4 s3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu4n s4 t1 u4 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu4p s4 n1 u4 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu4c u4 vss cap_cmim w=1.3u l=1.3u m=4
* stage 5: group 2, segment t2, 4 units
xs5n s5 s4 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs5p s5 s4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu5n s5 t2 u5 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu5p s5 n2 u5 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu5c u5 vss cap_cmim w=1.3u l=1.3u m=4
* stage 6: group 2, segment t2, 4 units
xs6n s6 s5 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs6p s6 s5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu6n s6 t2 u6 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu6p s6 n2 u6 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu6c u6 vss cap_cmim w=1.3u l=1.3u m=4
* stage 7: group 2, segment t2, 4 units
xs7n s7 s6 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs7p s7 s6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu7n s7 t2 u7 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu7p s7 n2 u7 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu7c u7 vss cap_cmim w=1.3u l=1.3u m=4
* stage 8: group 2, segment t2, 4 units
xs8n s8 s7 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs8p s8 s7 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu8n s8 t2 u8 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu8p s8 n2 u8 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu8c u8 vss cap_cmim w=1.3u l=1.3u m=4
* stage 9: group 3, segment t3, 4 units
xs9n s9 s8 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs9p s9 s8 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu9n s9 t3 u9 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu9p s9 n3 u9 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu9c u9 vss cap_cmim w=1.3u l=1.3u m=4
* stage 10: group 3, segment t3, 4 units
xs10n s10 s9 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs10p s10 s9 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu10n s10 t3 u10 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu10p s10 n3 u10 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu10c u10 vss cap_cmim w=1.3u l=1.3u m=4
* stage 11: group 3, segment t3, 4 units
xs11n s11 s10 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs11p s11 s10 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu11n s11 t3 u11 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu11p s11 n3 u11 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu11c u11 vss cap_cmim w=1.3u l=1.3u m=4
* stage 12: group 3, segment t3, 4 units
xs12n s12 s11 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs12p s12 s11 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu12n s12 t3 u12 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu12p s12 n3 u12 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu12c u12 vss cap_cmim w=1.3u l=1.3u m=4
* stage 13: group 4, segment t4, 4 units
xs13n s13 s12 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs13p s13 s12 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu13n s13 t4 u13 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu13p s13 n4 u13 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu13c u13 vss cap_cmim w=1.3u l=1.3u m=4
* stage 14: group 4, segment t4, 4 units
xs14n s14 s13 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs14p s14 s13 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu14n s14 t4 u14 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu14p s14 n4 u14 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu14c u14 vss cap_cmim w=1.3u l=1.3u m=4
* stage 15: group 4, segment t4, 4 units
xs15n s15 s14 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs15p s15 s14 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu15n s15 t4 u15 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu15p s15 n4 u15 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu15c u15 vss cap_cmim w=1.3u l=1.3u m=4
* stage 16: group 4, segment t4, 4 units
xs16n s16 s15 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs16p s16 s15 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu16n s16 t4 u16 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu16p s16 n4 u16 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu16c u16 vss cap_cmim w=1.3u l=1.3u m=4
* stage 17: group 5, segment t5, 4 units
xs17n s17 s16 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs17p s17 s16 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu17n s17 t5 u17 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu17p s17 n5 u17 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu17c u17 vss cap_cmim w=1.3u l=1.3u m=4
* stage 18: group 5, segment t5, 4 units
xs18n s18 s17 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs18p s18 s17 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu18n s18 t5 u18 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu18p s18 n5 u18 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu18c u18 vss cap_cmim w=1.3u l=1.3u m=4
* stage 19: group 5, segment t5, 4 units
xs19n s19 s18 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs19p s19 s18 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu19n s19 t5 u19 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu19p s19 n5 u19 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu19c u19 vss cap_cmim w=1.3u l=1.3u m=4
* stage 20: group 5, segment t5, 4 units
xs20n s20 s19 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs20p s20 s19 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu20n s20 t5 u20 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu20p s20 n5 u20 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu20c u20 vss cap_cmim w=1.3u l=1.3u m=4
* stage 21: group 6, segment t6, 4 units
xs21n s21 s20 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs21p s21 s20 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu21n s21 t6 u21 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu21p s21 n6 u21 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu21c u21 vss cap_cmim w=1.3u l=1.3u m=4
* stage 22: group 6, segment t6, 4 units
xs22n s22 s21 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs22p s22 s21 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu22n s22 t6 u22 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu22p s22 n6 u22 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu22c u22 vss cap_cmim w=1.3u l=1.3u m=4
* stage 23: group 6, segment t6, 4 units
xs23n s23 s22 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs23p s23 s22 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu23n s23 t6 u23 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu23p s23 n6 u23 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu23c u23 vss cap_cmim w=1.3u l=1.3u m=4
* stage 24: group 6, segment t6, 4 units
xs24n s24 s23 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs24p s24 s23 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu24n s24 t6 u24 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu24p s24 n6 u24 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu24c u24 vss cap_cmim w=1.3u l=1.3u m=4
* stage 25: group 7, segment t7, 4 units
xs25n s25 s24 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs25p s25 s24 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu25n s25 t7 u25 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu25p s25 n7 u25 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu25c u25 vss cap_cmim w=1.3u l=1.3u m=4
* stage 26: group 7, segment t7, 4 units
xs26n s26 s25 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs26p s26 s25 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu26n s26 t7 u26 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu26p s26 n7 u26 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu26c u26 vss cap_cmim w=1.3u l=1.3u m=4
* stage 27: group 7, segment t7, 4 units
xs27n s27 s26 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs27p s27 s26 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu27n s27 t7 u27 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu27p s27 n7 u27 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu27c u27 vss cap_cmim w=1.3u l=1.3u m=4
* stage 28: group 7, segment t7, 4 units
xs28n s28 s27 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs28p s28 s27 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu28n s28 t7 u28 vss sg13_lv_nmos w=0.2u l=0.13u m=4
xu28p s28 n7 u28 vdd sg13_lv_pmos w=0.4u l=0.13u m=4
xu28c u28 vss cap_cmim w=1.3u l=1.3u m=4
* stage 29: group 8, binary: c3 2, c2 1, c1 1 units
xs29n s29 s28 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs29p s29 s28 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu29an s29 c3t u29a vss sg13_lv_nmos w=0.2u l=0.13u m=2
xu29ap s29 c3b u29a vdd sg13_lv_pmos w=0.4u l=0.13u m=2
xu29ac u29a vss cap_cmim w=1.3u l=1.3u m=2
xu29bn s29 c2t u29b vss sg13_lv_nmos w=0.2u l=0.13u m=1
xu29bp s29 c2b u29b vdd sg13_lv_pmos w=0.4u l=0.13u m=1
xu29bc u29b vss cap_cmim w=1.3u l=1.3u m=1
xu29cn s29 c1t u29c vss sg13_lv_nmos w=0.2u l=0.13u m=1
xu29cp s29 c1b u29c vdd sg13_lv_pmos w=0.4u l=0.13u m=1
xu29cc u29c vss cap_cmim w=1.3u l=1.3u m=1
* stage 30: group 8, binary: c3 2, c2 1, c1 1 units
xs30n s30 s29 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs30p s30 s29 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu30an s30 c3t u30a vss sg13_lv_nmos w=0.2u l=0.13u m=2
xu30ap s30 c3b u30a vdd sg13_lv_pmos w=0.4u l=0.13u m=2
xu30ac u30a vss cap_cmim w=1.3u l=1.3u m=2
xu30bn s30 c2t u30b vss sg13_lv_nmos w=0.2u l=0.13u m=1
xu30bp s30 c2b u30b vdd sg13_lv_pmos w=0.4u l=0.13u m=1
xu30bc u30b vss cap_cmim w=1.3u l=1.3u m=1
xu30cn s30 c1t u30c vss sg13_lv_nmos w=0.2u l=0.13u m=1
xu30cp s30 c1b u30c vdd sg13_lv_pmos w=0.4u l=0.13u m=1
xu30cc u30c vss cap_cmim w=1.3u l=1.3u m=1
* stage 31: group 8, binary: c3 2, c2 1, c0 1 units
xs31n s31 s30 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs31p s31 s30 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu31an s31 c3t u31a vss sg13_lv_nmos w=0.2u l=0.13u m=2
xu31ap s31 c3b u31a vdd sg13_lv_pmos w=0.4u l=0.13u m=2
xu31ac u31a vss cap_cmim w=1.3u l=1.3u m=2
xu31bn s31 c2t u31b vss sg13_lv_nmos w=0.2u l=0.13u m=1
xu31bp s31 c2b u31b vdd sg13_lv_pmos w=0.4u l=0.13u m=1
xu31bc u31b vss cap_cmim w=1.3u l=1.3u m=1
xu31dn s31 c0t u31d vss sg13_lv_nmos w=0.2u l=0.13u m=1
xu31dp s31 c0b u31d vdd sg13_lv_pmos w=0.4u l=0.13u m=1
xu31dc u31d vss cap_cmim w=1.3u l=1.3u m=1
* stage 32: group 8, binary: c3 2, c2 1 units
xs32n s32 s31 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs32p s32 s31 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xu32an s32 c3t u32a vss sg13_lv_nmos w=0.2u l=0.13u m=2
xu32ap s32 c3b u32a vdd sg13_lv_pmos w=0.4u l=0.13u m=2
xu32ac u32a vss cap_cmim w=1.3u l=1.3u m=2
xu32bn s32 c2t u32b vss sg13_lv_nmos w=0.2u l=0.13u m=1
xu32bp s32 c2b u32b vdd sg13_lv_pmos w=0.4u l=0.13u m=1
xu32bc u32b vss cap_cmim w=1.3u l=1.3u m=1
* output inverter: drives clk_buf's input and the short route to it
xout_n out s32 vss vss sg13_lv_nmos w=1.6u l=0.13u
xout_p out s32 vdd vdd sg13_lv_pmos w=2.8u l=0.13u
cw_out out vss 10f   $ wire load, removed when drawn (about 50 um to clk_buf)
.ends dly_line
