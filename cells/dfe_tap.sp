* ============================================================================
* dfe_tap -- signed first-tap DFE branch
* ============================================================================
* Two NMOS pairs on the opposite half's decision with crossed outputs; the sign s picks
* the pair whose common source reaches the idac's tail. s = 0: dp = 1 pulls outp down
* (cancels h1 > 0); s = 1: dp = 1 pulls outn down (cancels h1 < 0) (design review N3).
* The sign acts on the tail, static between LMS updates, so nothing stands in series with
* the decision: the loop carries one more gate on q and qb and one more drain on each
* summer output, 5 ps over the unsigned pair at slow_cold. A transmission-gate swap ahead
* of one pair put a gate in series with q: 542 against 494 ps at slow_cold in a draft of
* bench dfe_loop (row 520 ps). An XOR ahead of the pair costs a gate delay and a complement.
* The pair that s leaves off floats at its common source: its device whose gate is high
* holds that node at its drain's voltage with no current.
* One port more than the architecture's row: the sign s after dn (design review N3).
* Measured, tt/slow/slow_cold/fast: h1 at code 63 120/118/113/123 mV (bench summer);
* step 179/168/174/188 mV differential, same for either sign, and loop 313/416/439/245 ps
* against 520 ps, q at 50 % to 90 % of the step 120/138/144/109 ps (bench dfe_loop).
.subckt dfe_tap dp dn s outp outn itail vdd vss
* ---- sign: complement for the tail select -----------------------------------
xsbn sb   s    vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   ; static
xsbp sb   s    vdd  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* ---- tail select ------------------------------------------------------------
xka  csa  sb   itail vss sg13_lv_nmos w=4u  l=0.13u ng=2 m=1   ; triode, gate at vdd: 47 mV at full scale, slow_cold
xkb  csb  s    itail vss sg13_lv_nmos w=4u  l=0.13u ng=2 m=1   ; 2u: step -3 %; 8u: loop +2 ps
* ---- pair a (s = 0): dp into outp -------------------------------------------
xa1  outp dp   csa  vss sg13_lv_nmos w=2u   l=0.13u ng=2 m=1   ; rail-to-rail gates steer the whole tail
xa2  outn dn   csa  vss sg13_lv_nmos w=2u   l=0.13u ng=2 m=1   ; narrow: little drain and Cgd on the summer
* ---- pair b (s = 1): dp into outn -------------------------------------------
xb1  outn dp   csb  vss sg13_lv_nmos w=2u   l=0.13u ng=2 m=1
xb2  outp dn   csb  vss sg13_lv_nmos w=2u   l=0.13u ng=2 m=1
.ends dfe_tap
