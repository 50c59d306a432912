* clk_buf: the lane's clock buffers, complementary ck and ckb with matched paths.
*
* Ports: in ck ckb vdd vss
*   in   CMOS clock from dly_line's out
*   ck   follows in (non-inverting): even data and error slicers, the even deser4, clk_div
*   ckb  complement of ck: odd data and error slicers, the odd deser4
* Loads (lane/rx_half.sp wiring): ck 2 x 15 fF slicers + 10 fF deser4 + 5 fF clk_div =
* 45 fF; ckb 2 x 15 fF + 10 fF = 40 fF; plus the wire modelled here.
*
* Splitter: x2 = in through two inverters, y2 = in through an always-on transmission gate
* and one inverter (the TG stands in for the missing inversion's delay). Weak
* cross-coupled inverters between x2/y2 and again between x3/y3 pull the complementary
* edges together, so the skew does not follow the corner-dependent TG/inverter match.
* From x2 and y2 the two paths are identical: inverter, then the output driver.
* Sizes: taper about x3 to x4 per stage into 85 fF (load + wire); p/n 1.75 (the kit's
* PMOS is strong). The first inverter (0.9u/1.35u) and the TG's p (1.5u) were swept in a sizing run
* (tt, slow, slow_cold, fast): with 0.5u/0.9u and a 0.9u TG p, ck's high time shrank 6-10 ps
* and ckb lagged by 5-7 ps; now skew <= 2 ps and duty change <= 3 ps at all four corners.
.subckt clk_buf in ck ckb vdd vss
* ---- splitter
xp1n x1 in vss vss sg13_lv_nmos w=0.9u l=0.13u     $ first inversion of the true path; n/p sized with the TG for equal skew
xp1p x1 in vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xp2n x2 x1 vss vss sg13_lv_nmos w=1.0u l=0.13u     $ x2 = in
xp2p x2 x1 vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xtgn in vdd y1 vss sg13_lv_nmos w=0.5u l=0.13u     $ always-on TG: delay of the first inverter
xtgp in vss y1 vdd sg13_lv_pmos w=1.5u l=0.13u     $ strong p: passes the rising edge as fast as the falling
xn2n y2 y1 vss vss sg13_lv_nmos w=1.0u l=0.13u     $ y2 = not in, same size as x2's inverter
xn2p y2 y1 vdd vdd sg13_lv_pmos w=1.75u l=0.13u
* weak cross-coupling x2 <-> y2 (about 1/4 of the path inverter)
xk1n y2 x2 vss vss sg13_lv_nmos w=0.25u l=0.13u
xk1p y2 x2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xk2n x2 y2 vss vss sg13_lv_nmos w=0.25u l=0.13u
xk2p x2 y2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
* ---- identical output paths
xp3n x3 x2 vss vss sg13_lv_nmos w=1.6u l=0.13u
xp3p x3 x2 vdd vdd sg13_lv_pmos w=2.8u l=0.13u
xn3n y3 y2 vss vss sg13_lv_nmos w=1.6u l=0.13u
xn3p y3 y2 vdd vdd sg13_lv_pmos w=2.8u l=0.13u
* weak cross-coupling x3 <-> y3
xk3n y3 x3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xk3p y3 x3 vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xk4n x3 y3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xk4p x3 y3 vdd vdd sg13_lv_pmos w=0.7u l=0.13u
* output drivers into 85 fF
xp4n ck x3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp4p ck x3 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
xn4n ckb y3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xn4p ckb y3 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
cw_ck ck vss 40f     $ wire load, removed when drawn (about 200 um to four slicers, deser4, clk_div)
cw_ckb ckb vss 40f   $ wire load, removed when drawn (about 200 um to four slicers, deser4)
.ends clk_buf
