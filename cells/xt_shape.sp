* ============================================================================
* xt_shape -- crosstalk shaper for one neighbour, ctle then differentiator
* ============================================================================
* Stage 1 is the ctle's circuit with the ctle's sizes (cells/ctle.sp), so the
* shaper follows the ctle over boost code and corner. Stage 2 sends stage 1's
* output through a series cap_cmim into the source of a common-gate NMOS: the
* cap sets a zero at exactly DC whatever the tails do, and stage 1's 1 kohm
* rppd load with that cap is the pole near 1 GHz that the coupling has (design
* review D1, D2). Figures: benches/ctle_ac.sp, benches/r2_headroom.sp.
.subckt xt_shape ap an outp outn b2 b1 b0 ibn vdd vss

* ---- bias --------------------------------------------------------------------
xmb0  pb   ibn vss vss sg13_lv_nmos w=2u     l=0.5u  ng=1  m=1   $ 20 uA copy of ibn
xmb1  pb   pb  vdd vdd sg13_lv_pmos w=40u    l=0.5u  ng=8  m=1   $ PMOS diode, 0.5 uA/um
xmb2  nb   pb  vdd vdd sg13_lv_pmos w=40u    l=0.5u  ng=8  m=1   $ 20 uA into the tail reference
xmb3  nb   nb  vss vss sg13_lv_nmos w=8u     l=0.26u ng=1  m=1   $ tails at 25x: low-density, Vdsat ~0.1 V

* ---- input switches, always on ----------------------------------------------
* the ctle's cal switches held at cal = 0: the same series devices as the ctle
xms0  ap  vdd xp vss   sg13_lv_nmos w=8u     l=0.13u ng=2  m=1
xms1  ap  vss xp xp    sg13_lv_pmos w=16u    l=0.13u ng=4  m=1
xms2  an  vss xp vss   sg13_lv_nmos w=8u     l=0.13u ng=2  m=1   $ off, as the ctle's vmid switch
xms3  an  vdd xp xp    sg13_lv_pmos w=16u    l=0.13u ng=4  m=1
xms4  an  vdd xn vss   sg13_lv_nmos w=8u     l=0.13u ng=2  m=1
xms5  an  vss xn xn    sg13_lv_pmos w=16u    l=0.13u ng=4  m=1
xmwp  mp  vss gp vdd   sg13_lv_pmos w=10u    l=0.13u ng=2  m=1
xmwn  mn  vss gn vdd   sg13_lv_pmos w=10u    l=0.13u ng=2  m=1

* ---- level shift, pad side ----------------------------------------------------
* g = a x + b vdd + I (R1||R3): a = 0.71 from R1/R3, b vdd ~ 0.27 V from R3,
* I (R1||R3) ~ 0.18 V from the PMOS source. Most of the lift is resistive, so
* the PMOS source's compliance at the pad's high level costs little.
xr1p  xp  gp  vss rppd w=0.5u l=47.9u                            $ R1 25 k
xr3p  vdd gp  vss rppd w=0.5u l=153.8u                           $ R3 80 k to vdd
xmlp  gp  pb  vdd vdd sg13_lv_pmos w=17.7u  l=0.5u  ng=4  m=1   $ I ~ 9 uA
xc1p  ap  mp   cap_cmim w=14.5u l=14.5u                           $ C1 ~315 fF against the gate: a again at HF
* DC current of the network out of its input, cancelled so that vmid stays
* clean: a x I by a copy of the PMOS source, the vdd term by R4 (ratio-exact)
xmlq  kq  pb  vdd vdd sg13_lv_pmos w=17.7u  l=0.5u  ng=4  m=1   $ copy of I
xmkq  kq  kq  vss vss sg13_lv_nmos w=4u     l=1u    ng=1  m=1
xmkp  xp  kq  vss vss sg13_lv_nmos w=2.75u  l=1u    ng=1  m=1   $ ~0.7 I (set for vmid within 1 uA)
xr4p  xp  vss vss rppd w=0.5u l=203.4u                           $ R4 106 k

* ---- level shift, vmid side (copy) --------------------------------------------
xr1n  xn  gn  vss rppd w=0.5u l=47.9u
xr3n  vdd gn  vss rppd w=0.5u l=153.8u
xmln  gn  pb  vdd vdd sg13_lv_pmos w=17.7u  l=0.5u  ng=4  m=1
xc1n  an  mn   cap_cmim w=14.5u l=14.5u
xmkn  xn  kq  vss vss sg13_lv_nmos w=2.75u  l=1u    ng=1  m=1
xr4n  xn  vss vss rppd w=0.5u l=203.4u

* ---- stage 1 pair ---------------------------------------------------------------------
* 40 um: less drain capacitance than 60 um (+0.8 dB at 800 MHz); the pair's
* Vgs drops out of the R2 sum (tail margin at pad low + input margin at pad
* high), so the level shift is placed between the two
xm1   dn   gp  sp  vss sg13_lv_nmos w=40u    l=0.13u ng=8  m=1
xm2   dp   gn  sn  vss sg13_lv_nmos w=40u    l=0.13u ng=8  m=1
* tails ~0.5 mA each; 200 um keeps Vdsat near 0.1 V at ss -40 C (R2)
xmt1  sp  nb  vss vss sg13_lv_nmos w=200u   l=0.26u ng=40 m=1
xmt2  sn  nb  vss vss sg13_lv_nmos w=200u   l=0.26u ng=40 m=1
xrs   sp  sn  vss rppd w=2u l=9.2u                               $ Rs 1.2 k: max boost gm Rs/2 ~ 4
* boost bank across the sources (series value of each split pair): fixed
* 13 fF (the tails' junctions add the rest of code 0), binary 83/224/363 fF,
* and 1.2 pF more at codes 6 and 7. Each switched pair has an NMOS switch in
* the middle and weak pull-downs that hold the middle at 0 V when on.
xcsf  sp  sn  cap_cmim w=3u   l=3u
xcs0a sp  k0p cap_cmim w=10.5u l=10.5u
xcs0b k0n sn  cap_cmim w=10.5u l=10.5u
xsw0  k0p b0  k0n vss sg13_lv_nmos w=2.96u  l=0.13u ng=1  m=1   $ switch width with the cap: same R C
xpd0p k0p b0  vss vss sg13_lv_nmos w=0.15u  l=1u    ng=1  m=1
xpd0n k0n b0  vss vss sg13_lv_nmos w=0.15u  l=1u    ng=1  m=1
xcs1a sp  k1p cap_cmim w=17.3u l=17.3u
xcs1b k1n sn  cap_cmim w=17.3u l=17.3u
xsw1  k1p b1  k1n vss sg13_lv_nmos w=8.04u  l=0.13u ng=2  m=1
xpd1p k1p b1  vss vss sg13_lv_nmos w=0.15u  l=1u    ng=1  m=1
xpd1n k1n b1  vss vss sg13_lv_nmos w=0.15u  l=1u    ng=1  m=1
xcs2a sp  k2p cap_cmim w=22u  l=22u
xcs2b k2n sn  cap_cmim w=22u  l=22u
xsw2  k2p b2  k2n vss sg13_lv_nmos w=13.01u l=0.13u ng=4  m=1
xpd2p k2p b2  vss vss sg13_lv_nmos w=0.15u  l=1u    ng=1  m=1
xpd2n k2n b2  vss vss sg13_lv_nmos w=0.15u  l=1u    ng=1  m=1
* codes 6 and 7: x67 = b2 and b1. Codes 0 to 5 keep the first cut's peaking
* (the modes use 5 and 1); the top two codes reach 8 dB at fast.
xg67a x67b b2  vdd vdd sg13_lv_pmos w=1u     l=0.13u ng=1  m=1
xg67b x67b b1  vdd vdd sg13_lv_pmos w=1u     l=0.13u ng=1  m=1
xg67c x67b b2  g67m vss sg13_lv_nmos w=1u    l=0.13u ng=1  m=1
xg67d g67m b1  vss vss sg13_lv_nmos w=1u     l=0.13u ng=1  m=1
xg67e x67  x67b vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1  m=1
xg67f x67  x67b vss vss sg13_lv_nmos w=1u    l=0.13u ng=1  m=1
xcsxa sp  kxp cap_cmim w=40u  l=40u
xcsxb kxn sn  cap_cmim w=40u  l=40u
xswx  kxp x67 kxn vss sg13_lv_nmos w=43u    l=0.13u ng=10 m=1
xpdxp kxp x67 vss vss sg13_lv_nmos w=0.15u  l=1u    ng=1  m=1
xpdxn kxn x67 vss vss sg13_lv_nmos w=0.15u  l=1u    ng=1  m=1

* ---- stage 1 loads and CM loop --------------------------------------------------------
xrlp  vdd dp   vss rppd w=2u l=7.56u                             $ RL 1 k
xrln  vdd dn   vss rppd w=2u l=7.56u
xmhp  dp   hp  vdd vdd sg13_lv_pmos w=32u    l=0.13u ng=4  m=1   $ helper: the rest of the tail current
xmhn  dn   hp  vdd vdd sg13_lv_pmos w=32u    l=0.13u ng=4  m=1
xrcp  dp   cm  vss rppd w=0.5u l=76.8u                           $ CM sense, 40 k each
xrcn  dn   cm  vss rppd w=0.5u l=76.8u
* vref = vdd/2 + 25 uA x 10 k: 0.86 tt, 0.84 ss, 0.83 ss -40 C, 0.875 ff
xrv1  vdd vr  vss rppd w=0.5u l=38.3u
xrv2  vr  vss vss rppd w=0.5u l=38.3u
xmvr  vr  pb  vdd vdd sg13_lv_pmos w=47.5u  l=0.5u  ng=10 m=1
xcvr  vr  vss cap_cmim w=10u  l=10u
* 5T OTA, 20 uA tail, L = 1u mirror: systematic offset under 10 mV
xmc1  c1  cm  ct  vss sg13_lv_nmos w=4u     l=0.5u  ng=1  m=1
xmc2  hp  vr  ct  vss sg13_lv_nmos w=4u     l=0.5u  ng=1  m=1
xmc3  c1  c1  vdd vdd sg13_lv_pmos w=8u     l=1u    ng=2  m=1
xmc4  hp  c1  vdd vdd sg13_lv_pmos w=8u     l=1u    ng=2  m=1
xmct  ct  ibn vss vss sg13_lv_nmos w=2u     l=0.5u  ng=1  m=1
xccm  vdd hp  cap_cmim w=15u  l=15u                              $ dominant pole of the CM loop

* ---- stage 2 bias -------------------------------------------------------------
* common-gate reference: a replica over 20 uA x 33 k puts the sources at 0.48-0.53 V.
* At slow the PMOS source sits 60 mV from vdd, so a larger R gains no more headroom.
xmb4  cg   pb  vdd vdd sg13_lv_pmos w=40u    l=0.5u  ng=8  m=1
xmb5  cg   cg  cr  vss sg13_lv_nmos w=1.6u   l=0.13u ng=1  m=1
xrcb  cr   vss vss rppd w=0.5u l=64u
* tail reference: the cascode's gate 20 uA x 18 k above the diode
xmb6  nc   pb  vdd vdd sg13_lv_pmos w=40u    l=0.5u  ng=8  m=1
xrcc  nc   nt  vss rppd w=0.5u l=34u
xmb7  nt   nt  vss vss sg13_lv_nmos w=12.8u  l=1u    ng=1  m=1

* ---- differentiator ---------------------------------------------------------------
* The cap's current i = sC v(dp) flows into a low-impedance source (1/gm ~ 0.3 k),
* so the tails' finite resistance scales the gain and leaves the zero at DC.
* Pole: C against stage 1's 1 k load and the common gate's 1/gm.
xcdp  dp  sp2 cap_cmim w=9.5u  l=9.5u                            $ C 135 fF: gain and pole
xcdn  dn  sn2 cap_cmim w=9.5u  l=9.5u

* ---- common gate and tails ----------------------------------------------------------
xmg1  outp cg  sp2 vss sg13_lv_nmos w=20u    l=0.13u ng=4  m=1
xmg2  outn cg  sn2 vss sg13_lv_nmos w=20u    l=0.13u ng=4  m=1
* Cascoded 250 uA tails. The narrow cascode and the 1 um bottom device keep the
* source node light: the tail's impedance at 800 MHz, not at DC, is what costs
* shape here (a 1.5 um bottom device reaches 116 kohm at slow for +1.4 % of error).
xmt5  sp2 nc  tp2 vss  sg13_lv_nmos w=24u    l=0.5u  ng=4  m=1
xmt6  sn2 nc  tn2 vss  sg13_lv_nmos w=24u    l=0.5u  ng=4  m=1
xmt3  tp2 nt  vss vss  sg13_lv_nmos w=160u   l=1u    ng=16 m=1   $ 12.5 x the reference
xmt4  tn2 nt  vss vss  sg13_lv_nmos w=160u   l=1u    ng=16 m=1

* ---- stage 2 loads and CM loop ----------------------------------------------------
* 2 k to vdd carries 0.14-0.21 mA, the PMOS helpers the rest of the tail; 1.1 k
* from each output to the CM sense sets 0.7 k differential (gain and output pole)
xrl3  vdd outp vss rppd w=1u l=7.5u
xrl4  vdd outn vss rppd w=1u l=7.5u
xrd3  outp cm2 vss rppd w=1u l=4u
xrd4  outn cm2 vss rppd w=1u l=4u
xmh3  outp hp2 vdd vdd sg13_lv_pmos w=8u     l=0.26u ng=2  m=1
xmh4  outn hp2 vdd vdd sg13_lv_pmos w=8u     l=0.26u ng=2  m=1
* the ctle's 5T OTA against the same vref
xmc5  c2  cm2 ct2 vss  sg13_lv_nmos w=4u     l=0.5u  ng=1  m=1
xmc6  hp2 vr  ct2 vss  sg13_lv_nmos w=4u     l=0.5u  ng=1  m=1
xmc7  c2  c2  vdd vdd  sg13_lv_pmos w=8u     l=1u    ng=2  m=1
xmc8  hp2 c2  vdd vdd  sg13_lv_pmos w=8u     l=1u    ng=2  m=1
xmct2 ct2 ibn vss vss  sg13_lv_nmos w=2u     l=0.5u  ng=1  m=1
xccm2 vdd hp2 cap_cmim w=15u  l=15u

* wire load: none here; the drawn front end's extracted netlist carries the route to the
* xt_gm pairs, and the block bench loads the outputs itself
.ends xt_shape
