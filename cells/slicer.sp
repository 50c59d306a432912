* ============================================================================
* slicer -- StrongARM with a threshold pair, then a NAND-type SR latch
* ============================================================================
* q = 1 when (inp - inn) > (thp - thn); q/qb change t_cq after ck rises and hold through
* the precharge half. Both pairs are the same device at the same CM (thr_dac holds
* thp/thn at the summer's), so the balance point is inp - inn = thp - thn for any device law.
* t_cq at 10 mV (bench slicer, schematic): 174 / 247 / 271 / 125 ps at tt / slow /
* slow_cold / fast; the architecture's 250 ps is missed at slow_cold. There vdd 1.14 V is
* barely Vtn + |Vtp| + 0.1 V: op and on stall near 0.6 V, where both cross pairs are near
* threshold, and the winner slews down through an NMOS whose gate is the loser.
* Latch: active-low set (op) and reset (on) in Nikolic's symmetric form: op low pulls q up
* directly, on low pulls q down through one inverter; series keepers never fight a set or
* reset. Every device that op/on drive has its source at a rail (an input at the top of a
* NAND stack gave a state-dependent offset above 10 mV in a first cut).
* Offset: Avt 3.9 mV.um; 8u/0.13u pairs give about 7.6 mV rms for both pairs, inside the
* trim's +-48 mV. ck input 23 fF at tt (17 fF before the sizes below; clk_buf budgets 15).
* Memory: the threshold moves away from the last decision by 3.5 / 0.5 / 4.0 mV (tt /
* slow_cold / fast; 2.8 mV at tt with the old sizes): xqu's channel under op, full with q
* high, saturated with q low. A 0.5u PMOS on op with source and drain on qb (and its
* mirror) halves it but costs 7 ps at slow, which then misses 250 ps.
.subckt slicer inp inn thp thn ck q qb vdd vss
* ---- StrongARM --------------------------------------------------------------------
xm0  tl  ck  vss vss sg13_lv_nmos w=10u  l=0.13u ng=2 m=1  ; tail switch; 16u was 5 ps faster for 6 fF more ck load
xm1  xp  inp tl  vss sg13_lv_nmos w=8u   l=0.13u ng=2 m=1  ; main pair: 8u is the summer's 10 fF slicer load
xm2  xn  inn tl  vss sg13_lv_nmos w=8u   l=0.13u ng=2 m=1
xm1t xp  thn tl  vss sg13_lv_nmos w=8u   l=0.13u ng=2 m=1  ; threshold pair, identical; thn on the inp side
xm2t xn  thp tl  vss sg13_lv_nmos w=8u   l=0.13u ng=2 m=1
xm3  op  on  xp  vss sg13_lv_nmos w=2.5u l=0.2u  ng=2 m=1  ; L=0.2u: twice the current of 0.13u at Vgs 0.6 V, ss -40 C
xm4  on  op  xn  vss sg13_lv_nmos w=2.5u l=0.2u  ng=2 m=1  ;   (reverse short-channel effect), 20 ps at slow_cold
xm5  op  on  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1  ; restores the loser
xm6  on  op  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
* precharge: op/on must be full in 600 ps at slow_cold (0.7u left memory); xp/xn clear the
* last decision
xm7  op  ck  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
xm8  on  ck  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
xm9  xp  ck  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xm10 xn  ck  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* ---- SR latch -----------------------------------------------------------------------
* sn = not op, rn = not on; weak n, strong p: they trip early on the winner, while the
* loser's dip (0.55-0.63 V) leaves them low
xisn sn  op  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xisp sn  op  vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
xirn rn  on  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xirp rn  on  vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
* q: set by op low, reset by rn high, into 15 fF + 2 fF
xqu  q   op  vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 m=1
xqd  q   rn  vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1
* q keepers: up while qb = 0 unless reset (rn), down while qb = 1 unless set (op low)
xqk1 k1  rn  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xqk2 q   qb  k1  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xqk3 q   qb  k2  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xqk4 k2  op  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* qb: the mirror image (set by on low, reset by sn high)
xbu  qb  on  vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2 m=1
xbd  qb  sn  vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1
xbk1 k3  sn  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xbk2 qb  q   k3  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xbk3 qb  q   k4  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xbk4 k4  on  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* ---- wire load, removed when drawn: q/qb to deser4 and, for data slicers, across the
* lane to the opposite half's dfe_tap (about 100 um)
cwq  q   vss 15f
cwqb qb  vss 15f
.ends slicer
