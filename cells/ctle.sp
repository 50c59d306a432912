* ctle: continuous-time linear equaliser of one lane (dubxcan, SG13G2 1.2 V)
*
* inp  receiver pad (single-ended, vmid +-0.2 V)    inn  vmid from rx_term
* outp outn  differential, CM 0.85 V; outp rises with the pad
* b2 b1 b0   boost code, binary, MSB first (CMOS, 1 = vdd)
* cal        1 = both level-shifter inputs on vmid (offset calibration, R5);
*            the pad keeps its termination, only the ctle input is moved
* ibn        gate of the lane's NMOS mirror (20 uA in 2u/0.5u, doc/interfaces.md)
*
* Path: input switches -> level shift (+0.3 V at vmid, R2) -> NMOS pair with
* one tail per side, rppd || switched cap_cmim between the sources -> rppd
* loads with a PMOS helper that a CM loop sets to vref (0.85 V at tt).
* Level shift: a DC-coupled RC divider. R1 (in -> g) and R2 (g -> vss) with a
* PMOS current into g set the DC, g = a*x + I*(R1||R2); C1 (in -> g) against
* the gate's own capacitance gives the same ratio at HF, so there is no LF
* doublet. a is 0.8 by the resistors, ~0.71 with the current source's ro; that
* keeps the gates inside ~0.73-1.02 V at ss 1.14 V for a 0.37-0.77 V pad:
* above Vgs + Vdsat(tail) at -40 C and below the current source's compliance
* (a unity-gain shift does not fit in 1.14 V; the pair makes the gain back).
* Figures: benches/ctle_ac.sp and benches/r2_headroom.sp, all four corners.
*
.subckt ctle inp inn outp outn b2 b1 b0 cal ibn vdd vss

* ---------------- bias ----------------
* NMOS 2u/0.5u = 20 uA copy of ibn into a PMOS diode; PMOS sources below
* are ratioed from it (0.5 uA/um: near weak inversion, small compliance)
xmb0  pb   ibn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xmb1  pb   pb  vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m=1
* tail reference: 20 uA into 4u/0.26u, 3.9x less dense than ibn's diode, so
* the tails' Vdsat is 40 mV lower (ss -40 C headroom, R2)
xmb2  nb   pb  vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 m=1
xmb3  nb   nb  vss vss sg13_lv_nmos w=4u l=0.26u ng=1 m=1

* ---------------- cal input selection ----------------
* The level shift's DC path (R1) takes its input through small transmission
* gates (they carry no DC: the network's input current is cancelled below);
* its HF path (C1) reaches the gate through a PMOS switch at the gate's
* ~0.9 V, where a PMOS is strong (a TG at mid-rail would be ~2 kohm).
* cal = 1: R1 input on vmid, C1 path open -> the gate holds the level-shifted
* vmid through the very R1/R2/I network the pad uses, so the offset that
* calibration trims includes the level shift's own mismatch (R2, R5).
xmi0  calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmi1  calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* pad -> xp (DC path), on at cal = 0; PMOS wells on xp: no body effect, so
* the gate conducts at mid-rail at ss -40 C
xms0  inp calb xp vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xms1  inp cal  xp xp sg13_lv_pmos w=16u l=0.13u ng=4 m=1
* vmid -> xp, on at cal = 1
xms2  inn cal  xp vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xms3  inn calb xp xp sg13_lv_pmos w=16u l=0.13u ng=4 m=1
* vmid -> xn, always on: same series R as the pad side
xms4  inn vdd xn vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xms5  inn vss xn xn sg13_lv_pmos w=16u l=0.13u ng=4 m=1
* HF path switches, C1 -> gate: 10u PMOS, ~150 ohm at Vsg 0.9 V (on at cal=0)
xmwp  mp  cal  gp vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xmwn  mn  vss  gn vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1

* ---------------- level shift, pad side ----------------
* DC: g = 0.8 x + I*(R1||R2) = 0.8 x + 19.5u*20k, vmid 0.6 -> 0.90 V at tt
* (R1 25k, R2 100k; I from a 39u/0.5u PMOS, ~0.1 V compliance)
xr1p  xp  gp  vss rppd w=0.5u l=47.9u
xr2p  gp  vss vss rppd w=0.5u l=192.2u
xmlp  gp  pb  vdd vdd sg13_lv_pmos w=39u l=0.5u ng=8 m=1
* HF: C1 (300 fF) against ~125 fF at the gate: the DC ratio again
xc1p  inp mp  cap_cmim w=14u l=14u
* cancel the DC current the network puts into its input (keeps vmid clean):
* 0.8*I returned by a sink, x/(R1+R2) returned by R4 = R1+R2 from vdd
* (exact at x = vdd/2 for any vdd and resistor corner)
xmkp  xp  ibn vss vss sg13_lv_nmos w=1.56u l=0.5u ng=1 m=1
xr4p  vdd xp  vss rppd w=0.5u l=240.3u

* ---------------- level shift, vmid side (copy) ----------------
xr1n  xn  gn  vss rppd w=0.5u l=47.9u
xr2n  gn  vss vss rppd w=0.5u l=192.2u
xmln  gn  pb  vdd vdd sg13_lv_pmos w=39u l=0.5u ng=8 m=1
xc1n  inn mn  cap_cmim w=14u l=14u
xmkn  xn  ibn vss vss sg13_lv_nmos w=1.56u l=0.5u ng=1 m=1
xr4n  vdd xn  vss rppd w=0.5u l=240.3u

* ---------------- pair ----------------
* 500 uA a side, 8 uA/um: gm ~7 mS; narrow enough that gm/C at the output
* gives ~7 dB of boost at 800 MHz into the 50 fF summer load, wide enough for
* Vgs + Vdsat(tail) < 0.73 V at ss -40 C (r2_headroom)
xm1   outn  gp  sp  vss sg13_lv_nmos w=60u l=0.13u ng=12 m=1
xm2   outp  gn  sn  vss sg13_lv_nmos w=60u l=0.13u ng=12 m=1
* tails: 25 x the 4u/0.26u reference = 500 uA each
xmt1  sp  nb  vss vss sg13_lv_nmos w=100u l=0.26u ng=20 m=1
xmt2  sn  nb  vss vss sg13_lv_nmos w=100u l=0.26u ng=20 m=1
* degeneration: Rs 1.2k, DC gain -1.9 dB at tt (a * gm*RL/(1+gm*Rs/2)),
* max boost gm*Rs/2 ~ 4
xrs   sp  sn  vss rppd w=2u l=9.2u
* boost bank: 80 fF fixed (code 0 ~ flat at 800 MHz against the output
* pole) plus binary 110/220/450 fF (series value) across the sources, each
* split in two with an
* NMOS switch in the middle; weak pull-downs hold the middle at 0 V when on
* (gate leakage would float it up to ~1.1 V and open the switch)
xcsf  sp  sn  cap_cmim w=7.3u l=7.3u
xcs0a sp  k0p cap_cmim w=12.2u l=12.2u
xcs0b k0n sn  cap_cmim w=12.2u l=12.2u
xsw0  k0p b0  k0n vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xpd0p k0p b0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
xpd0n k0n b0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
xcs1a sp  k1p cap_cmim w=17.3u l=17.3u
xcs1b k1n sn  cap_cmim w=17.3u l=17.3u
xsw1  k1p b1  k1n vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xpd1p k1p b1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
xpd1n k1n b1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
xcs2a sp  k2p cap_cmim w=24.5u l=24.5u
xcs2b k2n sn  cap_cmim w=24.5u l=24.5u
xsw2  k2p b2  k2n vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xpd2p k2p b2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
xpd2n k2n b2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1

* ---------------- loads and CM loop ----------------
* RL 1 kohm: carries (vdd - 0.85)/RL = 0.27-0.45 mA over corners; the
* PMOS helper supplies the rest of the 500 uA tail (also at ibn +-25 %
* except ff with ibn -25 %, where the CM would rise)
xrlp  vdd outp  vss rppd w=2u l=7.56u
xrln  vdd outn  vss rppd w=2u l=7.56u
xmhp  outp  hp  vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 m=1
xmhn  outn  hp  vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 m=1
* CM sense, 40k each (2.5 % of RL's conductance)
xrcp  outp  cm  vss rppd w=0.5u l=76.8u
xrcn  outn  cm  vss rppd w=0.5u l=76.8u
* vref = vdd/2 + 25u*10k: 0.86 tt, 0.85 ss, 0.83 ss -40 C, 0.875 ff (ctle_ac);
* vdd/2 and the resistor corner partly cancel
xrv1  vdd vr  vss rppd w=0.5u l=38.3u
xrv2  vr  vss vss rppd w=0.5u l=38.3u
xmvr  vr  pb  vdd vdd sg13_lv_pmos w=47.5u l=0.5u ng=10 m=1
xcvr  vr  vss cap_cmim w=10u l=10u
* 5T OTA, 20 uA tail: cm up -> hp up -> helper current down; L = 1u
* mirror so its systematic offset stays below ~10 mV
xmc1  c1  cm  ct  vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xmc2  hp  vr  ct  vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xmc3  c1  c1  vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xmc4  hp  c1  vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xmct  ct  ibn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* dominant pole of the CM loop, to vdd so the helper's Vsg holds through supply noise
xccm  vdd hp  cap_cmim w=15u l=15u

* wire load, removed when drawn: ~100 um route to both summers' input pairs
cwp   outp vss 10f
cwn   outn vss 10f
.ends ctle
