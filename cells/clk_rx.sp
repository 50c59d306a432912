* clk_rx: the forwarded clock's receiver (clock lane), pad -> CMOS ck.
*
* Ports: pad ck vdd vss
*   pad  the clock lane's terminated pad: about a 0.17 V-amplitude sine at 800 MHz
*        around vdd/2 (design review R6), whose mean may sit +-10 mV off vdd/2
*   ck   CMOS clock, non-inverting (ck is high while pad is above its mean); it is the
*        clk net that runs along the eight lanes to every dly_line input
*
* Self-referenced input with level shift (R2, R6): the pad is AC-coupled by a cap_cmim onto
* node inp, which an rppd holds at vb = 0.7 vdd; the reference input inn sits on the same
* vb through an equal rppd and an equal cap_cmim to vss. So inp - inn = pad - (the pad's
* RC-filtered mean), high-pass corner about 80 MHz: the pad's DC level, and vmid's error,
* drop out, and the NMOS pair's gates sit at 0.80-0.88 V, above the 0.65-0.75 V that a
* tailed NMOS pair needs at slow_cold, instead of the pad's 0.57 V.
* Stage 1 and 1b: NMOS pairs, rppd loads (wide band, the second rejects the first's
* moving common mode); stage 2: two
* complementary mirror converters; cross-coupled inverter pairs; a taper onto the clk route.
* Bias: local, an rppd into a diode-connected NMOS (2u/0.5u as the lane's ibn reference).
.subckt clk_rx pad ck vdd vss
* ---- bias: about 50 uA at tt; tails mirror it with L = 0.5u
xrref vdd nb vss rppd w=1u l=50u                  $ 13 kohm: (vdd - 0.5 V)/13k = 50 uA at tt
xmref nb nb vss vss sg13_lv_nmos w=2u l=0.5u       $ diode, as the lane's ibn reference
* vb = 0.7 vdd from an rppd divider (ratio exact over corners), decoupled
xrv1 vdd vb vss rppd w=1u l=40u                    $ 10.4 kohm
xrv2 vb vss vss rppd w=1u l=93u                    $ 24.2 kohm: vb = 0.70 vdd, 35 uA
xcvb vb vss cap_cmim w=10u l=10u                   $ 150 fF: vb quiet at 800 MHz
* ---- self-referenced, level-shifted input
xcc pad inp cap_cmim w=18u l=18u                   $ 0.49 pF coupling: 80 MHz corner with rb, 6 deg (20 ps) of
*                                                    constant lead and 0.5 % loss at 800 MHz
xrbp vb inp vss rppd w=0.5u l=7.6u                 $ 4 kohm bias of inp: tau 2 ns, so the receiver settles within
*                                                    a few ns of the clock starting (40 kohm took over 100 ns)
xrbn vb inn vss rppd w=0.5u l=7.6u                 $ 4 kohm bias of inn (matched)
xcr inn vss cap_cmim w=18u l=18u                   $ matched: inn holds the same mean
* ---- stage 1: NMOS pair, rppd loads
xm1 d1 inp t1 vss sg13_lv_nmos w=4u l=0.13u ng=2   $ pad side; gm about 1 mS at 50 uA, gain ~4
xm2 d2 inn t1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xmt1 t1 nb vss vss sg13_lv_nmos w=4u l=0.5u         $ tail 100 uA (2 x ref)
xrl1 vdd d1 vss rppd w=1u l=19.2u                  $ 5 kohm: 0.5 V per side fully steered
xrl2 vdd d2 vss rppd w=1u l=19.2u
* ---- stage 1b: a second NMOS pair, rppd loads, driven by both d1 and d2. Stage 1 is fed
* on one side only, so d1 and d2 are not mirror images (their common mode moves with the
* pad); this pair rejects that common mode and gives the converters symmetric d3, d4.
xm1b d3 d2 t1b vss sg13_lv_nmos w=4u l=0.13u ng=2  $ d3 falls when d2 rises (pad falls)
xm2b d4 d1 t1b vss sg13_lv_nmos w=4u l=0.13u ng=2
xmt1b t1b nb vss vss sg13_lv_nmos w=4u l=0.5u       $ tail 100 uA
xrl3 vdd d3 vss rppd w=1u l=19.2u                  $ 5 kohm (3 kohm left 19 ps duty error at slow)
xrl4 vdd d4 vss rppd w=1u l=19.2u
* ---- stage 2: two complementary converters, NMOS pair with PMOS mirror each:
* o rises when d3 falls (pad rises), ob is its complement. Each rises slowly through its
* mirror and falls fast; the cross-coupled inverters below average each o edge with the
* opposite ob edge, so both clock edges see the same (slow + fast)/2 delay: the duty
* cycle does not depend on the mirror's asymmetry.
xm3 m3 d4 t2 vss sg13_lv_nmos w=2u l=0.13u
xm4 o d3 t2 vss sg13_lv_nmos w=2u l=0.13u
xmt2 t2 nb vss vss sg13_lv_nmos w=4u l=0.5u         $ tail 100 uA
xm5 m3 m3 vdd vdd sg13_lv_pmos w=3u l=0.13u         $ mirror diode, 50 uA
xm6 o m3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xm7 m7 d3 t3 vss sg13_lv_nmos w=2u l=0.13u
xm8 ob d4 t3 vss sg13_lv_nmos w=2u l=0.13u
xmt3 t3 nb vss vss sg13_lv_nmos w=4u l=0.5u         $ tail 100 uA
xm9 m7 m7 vdd vdd sg13_lv_pmos w=3u l=0.13u
xm10 ob m7 vdd vdd sg13_lv_pmos w=3u l=0.13u
* ---- pseudo-differential inverters, cross-coupled as strong as the forward inverters
xa1 a o vss vss sg13_lv_nmos w=0.4u l=0.13u
xa2 a o vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xab1 ab ob vss vss sg13_lv_nmos w=0.4u l=0.13u
xab2 ab ob vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xka1 ab a vss vss sg13_lv_nmos w=0.4u l=0.13u
xka2 ab a vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xka3 a ab vss vss sg13_lv_nmos w=0.4u l=0.13u
xka4 a ab vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xb1 b a vss vss sg13_lv_nmos w=1.2u l=0.13u
xb2 b a vdd vdd sg13_lv_pmos w=2.1u l=0.13u
xbb1 bb ab vss vss sg13_lv_nmos w=1.2u l=0.13u
xbb2 bb ab vdd vdd sg13_lv_pmos w=2.1u l=0.13u
xkb1 bb b vss vss sg13_lv_nmos w=1.2u l=0.13u
xkb2 bb b vdd vdd sg13_lv_pmos w=2.1u l=0.13u
xkb3 b bb vss vss sg13_lv_nmos w=1.2u l=0.13u
xkb4 b bb vdd vdd sg13_lv_pmos w=2.1u l=0.13u
* ---- taper onto the clk route (wire + eight dly_line inputs); bb sees an equal dummy
xc1 c b vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xc2 c b vdd vdd sg13_lv_pmos w=6.3u l=0.13u ng=2
xcd1 cd bb vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2  $ dummy: loads bb as c loads b
xcd2 cd bb vdd vdd sg13_lv_pmos w=6.3u l=0.13u ng=2
xd1 ck c vss vss sg13_lv_nmos w=10u l=0.13u ng=4
xd2 ck c vdd vdd sg13_lv_pmos w=17.5u l=0.13u ng=4
cw_ck ck vss 200f    $ wire load, removed when drawn (about 1 mm along the eight lanes)
.ends clk_rx
