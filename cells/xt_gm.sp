* xt_gm: crosstalk weight transconductor. Plain NMOS pair on xt_shape's output; its tail
* current, sunk by an idac at itail, sets the weight (design review R1: the shaping is all
* in xt_shape, so it does not move with the code).
* Ports: inp inn (xt_shape outp/outn, CM 0.85 V), outp outn (to a summer's outputs:
*        outn falls when inp rises; the lane wiring picks the sign that subtracts the
*        far-end crosstalk), itail (idac iout), vdd, vss.
* Tail from an idac with k = 4 (I_LSB about 8.4 uA at the 0.3 V common source, 530 uA
* full scale): the coupling needs a full-scale weight of about 0.71 x the summer's main
* gain (0.2 coupling / xt_shape at 0.28 x ctle), met with 0.79-1.00 x (bench summer,
* weight 63: 1.67/1.37/1.86/1.86 V/V at tt/slow/slow_cold/fast; 28.9/22.2/29.3/34.7 uS
* per LSB).
* 16/0.13 um: wider gives more gm per current and a straighter code law but loads the
* summer output (24 um added 9 ps to tau_out). At full code the pair is in strong
* inversion, so the weight grows about as the square root of the code: at code 32 it is
* 0.71-0.78 of code 63, at 16 0.48-0.55, at 8 0.31-0.36 (bench summer). It is monotonic
* and the shaping does not move with the code.
* Input range: over +-0.1 V differential in, at full code, the mean gain is 4.6-7.0 % below
* the small-signal gain (bench summer).
.subckt xt_gm inp inn outp outn itail vdd vss
xm1 outn inp itail vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xm2 outp inn itail vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
.ends xt_gm
