* ============================================================================
* clk_rx -- forwarded-clock receiver: the pad against its own mean, to CMOS ck
* ============================================================================
* The pad is AC-coupled onto inp, which an rppd holds at vb = 0.8 vdd; inn sits on the
* same vb through an equal rppd and cap_cmim, so inp - inn = pad - (its RC-filtered
* mean): vmid's error drops out (design review R6), and the pair's gates sit at 0.9-1.0 V
* instead of the pad's 0.57-0.63 V (R2). Stage 1 takes the short channel's clock, the
* larger one: +-0.29 V about the pad's mean at fast, against +-0.19 V on the long one
* (benches/r2_clk.sp). Stage 1b rejects stage 1's moving common mode; two complementary
* mirror converters and cross-coupled inverter pairs give both edges the same delay.
.subckt clk_rx pad ck vdd vss
* ---- bias ------------------------------------------------------------------------------
xrref  vdd nb  vss rppd         w=1u   l=50u        $ 13 kohm: 50 uA at tt
xmref  nb  nb  vss vss sg13_lv_nmos w=2u l=0.5u       $ diode, as the lane's ibn reference
xrref1 vdd nb1 vss rppd         w=1u   l=62u        $ 16 kohm: 50 uA at tt
xmref1 nb1 nb1 vss vss sg13_lv_nmos w=4u l=0.5u       $ half density: stage 1's tail only
xrv1   vdd vb  vss rppd         w=1u   l=26.48u     $ 6.9 kohm
xrv2   vb  vss vss rppd         w=1u   l=106.33u    $ 27.7 kohm: vb = 0.80 vdd, 35 uA
xcvb   vb  vss cap_cmim         w=10u  l=10u        $ 150 fF: vb quiet at 800 MHz
* ---- self-referenced, level-shifted input -----------------------------------------------
xcc    pad inp cap_cmim         w=18u  l=18u        $ 0.49 pF
xrbp   vb  inp vss rppd         w=1u   l=7.56u      $ 2 kohm: tau 1 ns, 160 MHz corner
xrbn   vb  inn vss rppd         w=1u   l=7.56u      $ matched
xcr    inn vss cap_cmim         w=18u  l=18u        $ matched: vb's noise stays common
* ---- stage 1: NMOS pair, rppd loads ------------------------------------------------------
* Fully steered at either pad level. Pad low: the tail's Vds is vb - Vgs(pair, 100 uA),
* so a wide pair (8 uA/um) and a half-density tail. Pad high: the pair's drain,
* vdd - I RL, must stay above its gate (vb + 0.29 V) less Vt, so a 0.28 V load drop.
* The later stages keep small full-density tails: their common sources slew on the
* short channel's edges, and 8u tails there gave 4 ps more duty error at slow_cold.
xm1    d1  inp t1  vss sg13_lv_nmos w=12u l=0.13u ng=4    $ pad side
xm2    d2  inn t1  vss sg13_lv_nmos w=12u l=0.13u ng=4
xmt1   t1  nb1 vss vss sg13_lv_nmos w=8u  l=0.5u          $ tail 100 uA, low Vdsat
xrl1   vdd d1  vss rppd         w=1u   l=10.44u     $ 2.75 kohm
xrl2   vdd d2  vss rppd         w=1u   l=10.44u
* ---- stage 1b: second pair, takes d1 and d2 differentially ------------------------------
xm1b   d3  d2  t1b vss sg13_lv_nmos w=4u  l=0.13u ng=2    $ d3 falls when d2 rises (pad falls)
xm2b   d4  d1  t1b vss sg13_lv_nmos w=4u  l=0.13u ng=2
xmt1b  t1b nb  vss vss sg13_lv_nmos w=4u  l=0.5u          $ tail 100 uA
xrl3   vdd d3  vss rppd         w=1u   l=19.2u      $ 5 kohm (3 kohm: 19 ps duty error at slow)
xrl4   vdd d4  vss rppd         w=1u   l=19.2u
* ---- stage 2: two complementary converters, NMOS pair with PMOS mirror each -------------
* o rises when d3 falls (pad rises), ob is its complement. Each rises slowly through its
* mirror and falls fast; the cross-coupled inverters average each o edge with the
* opposite ob edge, so the duty cycle does not depend on the mirror's asymmetry.
xm3    m3  d4  t2  vss sg13_lv_nmos w=2u  l=0.13u
xm4    o   d3  t2  vss sg13_lv_nmos w=2u  l=0.13u
xmt2   t2  nb  vss vss sg13_lv_nmos w=4u  l=0.5u          $ tail 100 uA
xm5    m3  m3  vdd vdd sg13_lv_pmos w=3u  l=0.13u         $ mirror diode
xm6    o   m3  vdd vdd sg13_lv_pmos w=3u  l=0.13u
xm7    m7  d3  t3  vss sg13_lv_nmos w=2u  l=0.13u
xm8    ob  d4  t3  vss sg13_lv_nmos w=2u  l=0.13u
xmt3   t3  nb  vss vss sg13_lv_nmos w=4u  l=0.5u          $ tail 100 uA
xm9    m7  m7  vdd vdd sg13_lv_pmos w=3u  l=0.13u
xm10   ob  m7  vdd vdd sg13_lv_pmos w=3u  l=0.13u
* ---- pseudo-differential inverters, cross-coupled as strong as the forward ones ----------
* node a: the output latch's state; benches start it at 0 (.ic), since with the pad at
* its own mean the operating point sits on the balance point
xa1    a   o   vss vss sg13_lv_nmos w=0.4u l=0.13u
xa2    a   o   vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xab1   ab  ob  vss vss sg13_lv_nmos w=0.4u l=0.13u
xab2   ab  ob  vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xka1   ab  a   vss vss sg13_lv_nmos w=0.4u l=0.13u
xka2   ab  a   vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xka3   a   ab  vss vss sg13_lv_nmos w=0.4u l=0.13u
xka4   a   ab  vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xb1    b   a   vss vss sg13_lv_nmos w=1.2u l=0.13u
xb2    b   a   vdd vdd sg13_lv_pmos w=2.1u l=0.13u
xbb1   bb  ab  vss vss sg13_lv_nmos w=1.2u l=0.13u
xbb2   bb  ab  vdd vdd sg13_lv_pmos w=2.1u l=0.13u
xkb1   bb  b   vss vss sg13_lv_nmos w=1.2u l=0.13u
xkb2   bb  b   vdd vdd sg13_lv_pmos w=2.1u l=0.13u
xkb3   b   bb  vss vss sg13_lv_nmos w=1.2u l=0.13u
xkb4   b   bb  vdd vdd sg13_lv_pmos w=2.1u l=0.13u
* ---- taper onto the clk route; bb sees an equal dummy -----------------------------------
xc1    c   b   vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xc2    c   b   vdd vdd sg13_lv_pmos w=6.3u l=0.13u ng=2
xcd1   cd  bb  vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2   $ dummy: loads bb as c loads b
xcd2   cd  bb  vdd vdd sg13_lv_pmos w=6.3u l=0.13u ng=2
xd1    ck  c   vss vss sg13_lv_nmos w=10u  l=0.13u ng=4
xd2    ck  c   vdd vdd sg13_lv_pmos w=17.5u l=0.13u ng=4
cw_ck  ck  vss 200f                                 $ wire load, removed when drawn (1 mm, eight lanes)
.ends clk_rx
