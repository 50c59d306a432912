* ============================================================================
* xt_gm -- crosstalk weight transconductor
* ============================================================================
* Plain NMOS pair on xt_shape's output; its tail current, sunk by an idac at itail, sets
* the weight (design review R1: the shaping is all in xt_shape, so it does not move with
* the code). outn falls when inp rises; the lane's wiring picks the sign that subtracts
* the far-end crosstalk.
* The drains go to the summer's xtp/xtn, low-impedance nodes under its cascodes, never to
* its outputs: the pair's drain conductance and its current stay off R_L (design review
* D4), and the summer's main gain holds within 5 % from code 0 to 63.
* Tail from an idac with k = 2. The weight grows about as the square root of the code.
* Measured with k = 4 (440-550 uA at code 63 over corners): at code 63 the tail sits at
* 0.16-0.24 V and the drains at 0.41-0.51 V; at low codes the tail rises to about 0.41 V
* and the pair is barely saturated, the weight at code 1 being 0.094/0.073/0.117/0.111 V/V
* at tt/slow/slow_cold/fast (bench summer).
.subckt xt_gm inp inn outp outn itail vdd vss
xm1   outn inp   itail vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xm2   outp inn   itail vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
.ends xt_gm
