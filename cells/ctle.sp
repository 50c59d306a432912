* ============================================================================
* ctle -- continuous-time linear equaliser of one lane, pad against vmid
* ============================================================================
* Level shift of pad and vmid (gain a ~ 0.71, about +0.3 V at vmid; design
* review R2), source-degenerated NMOS pair with rppd || switched cap_cmim
* between the sources, rppd loads with PMOS helpers that a CM loop holds at
* 0.85 V. Boost code b2 b1 b0, binary, plus one capacitor for codes 6 and 7.
* The level shift spans the pad's largest excursion, 0.27 x vdd either side
* of vmid (benches/r2_headroom.sp), with the tails and inputs in saturation.
* Figures: benches/ctle_ac.sp, benches/r2_headroom.sp, all four corners.
.subckt ctle inp inn outp outn b2 b1 b0 cal ibn vdd vss

* ---- bias --------------------------------------------------------------------
xmb0  pb   ibn vss vss sg13_lv_nmos w=2u     l=0.5u  ng=1  m=1   $ 20 uA copy of ibn
xmb1  pb   pb  vdd vdd sg13_lv_pmos w=40u    l=0.5u  ng=8  m=1   $ PMOS diode, 0.5 uA/um
xmb2  nb   pb  vdd vdd sg13_lv_pmos w=40u    l=0.5u  ng=8  m=1   $ 20 uA into the tail reference
xmb3  nb   nb  vss vss sg13_lv_nmos w=8u     l=0.26u ng=1  m=1   $ tails at 25x: low-density, Vdsat ~0.1 V

* ---- cal input selection ------------------------------------------------------
* cal = 1: the DC path (xp) on vmid and the HF path (C1) open, so calibration
* trims the level shift's own offset too (R2, R5)
xmi0  calb cal vdd vdd sg13_lv_pmos w=1u     l=0.13u ng=1  m=1
xmi1  calb cal vss vss sg13_lv_nmos w=0.5u   l=0.13u ng=1  m=1
xms0  inp calb xp vss  sg13_lv_nmos w=8u     l=0.13u ng=2  m=1   $ pad -> xp
xms1  inp cal  xp xp   sg13_lv_pmos w=16u    l=0.13u ng=4  m=1   $ well on xp: no body effect
xms2  inn cal  xp vss  sg13_lv_nmos w=8u     l=0.13u ng=2  m=1   $ vmid -> xp at cal = 1
xms3  inn calb xp xp   sg13_lv_pmos w=16u    l=0.13u ng=4  m=1
xms4  inn vdd  xn vss  sg13_lv_nmos w=8u     l=0.13u ng=2  m=1   $ vmid -> xn: the same series R
xms5  inn vss  xn xn   sg13_lv_pmos w=16u    l=0.13u ng=4  m=1
xmwp  mp  cal  gp vdd  sg13_lv_pmos w=10u    l=0.13u ng=2  m=1   $ HF path, ~150 ohm at the gate's 0.9 V
xmwn  mn  vss  gn vdd  sg13_lv_pmos w=10u    l=0.13u ng=2  m=1

* ---- level shift, pad side ----------------------------------------------------
* g = a x + b vdd + I (R1||R3): a = 0.71 from R1/R3, b vdd ~ 0.27 V from R3,
* I (R1||R3) ~ 0.18 V from the PMOS source. Most of the lift is resistive, so
* the PMOS source's compliance at the pad's high level costs little.
xr1p  xp  gp  vss rppd w=0.5u l=47.9u                            $ R1 25 k
xr3p  vdd gp  vss rppd w=0.5u l=153.8u                           $ R3 80 k to vdd
xmlp  gp  pb  vdd vdd sg13_lv_pmos w=17.7u  l=0.5u  ng=4  m=1   $ I ~ 9 uA
xc1p  inp mp  cap_cmim w=14.5u l=14.5u                           $ C1 ~315 fF against the gate: a again at HF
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
xc1n  inn mn  cap_cmim w=14.5u l=14.5u
xmkn  xn  kq  vss vss sg13_lv_nmos w=2.75u  l=1u    ng=1  m=1
xr4n  xn  vss vss rppd w=0.5u l=203.4u

* ---- pair ---------------------------------------------------------------------
* 40 um: less drain capacitance than 60 um (+0.8 dB at 800 MHz); the pair's
* Vgs drops out of the R2 sum (tail margin at pad low + input margin at pad
* high), so the level shift is placed between the two
xm1   outn gp  sp  vss sg13_lv_nmos w=40u    l=0.13u ng=8  m=1
xm2   outp gn  sn  vss sg13_lv_nmos w=40u    l=0.13u ng=8  m=1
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

* ---- loads and CM loop --------------------------------------------------------
xrlp  vdd outp vss rppd w=2u l=7.56u                             $ RL 1 k
xrln  vdd outn vss rppd w=2u l=7.56u
xmhp  outp hp  vdd vdd sg13_lv_pmos w=32u    l=0.13u ng=4  m=1   $ helper: the rest of the tail current
xmhn  outn hp  vdd vdd sg13_lv_pmos w=32u    l=0.13u ng=4  m=1
xrcp  outp cm  vss rppd w=0.5u l=76.8u                           $ CM sense, 40 k each
xrcn  outn cm  vss rppd w=0.5u l=76.8u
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

* wire load: none here; the drawn front end's extracted netlist carries the route to the
* summers, and the block bench loads the outputs itself
.ends ctle
