* slicer: StrongARM comparator with a threshold pair, then a NAND-type SR latch.
*
* ports: inp inn thp thn ck q qb vdd vss
*   inp/inn  summer outp/outn, CM 0.75 V
*   thp/thn  thr_dac outputs, CM 0.625*vdd (0.75 V at 1.2 V); threshold = thp - thn
*   ck       CMOS sampling clock, 800 MHz; the rising edge samples (even: ck, odd: ckb)
*   q/qb     CMOS, complementary; q = 1 when (inp - inn) > (thp - thn). They change only
*            after the rising edge of ck (t_cq later) and are held for the whole clock
*            period, through the precharge half, by the latch.
*
* Principle: while ck is low the four internal nodes are precharged to vdd and the latch
* holds. On the rising edge the tail turns on; the main pair (inp, inn) and the threshold
* pair (thn, thp) discharge xp/xn in parallel. Left side current is I(inp) + I(thn), right
* side I(inn) + I(thp): both pairs are the same device at about the same gate CM, so the
* balance point is inp - inn = thp - thn for any device law. op falls when inp wins.
*
* Latch: an SR latch with active-low set (op) and reset (on), i.e. the NAND latch's
* function, in Nikolic's symmetric form: op low pulls q up directly, on low pulls q
* down through one inverter, and the NAND-style keepers (series pairs, so they never
* fight a set or reset) hold the state. Both q edges then come one gate after the
* StrongARM; the plain cross-coupled NAND pair needed two gates for one edge
* (t_cq 420 ps at slow in the first cut). Every device that op/on drive has its source at
* a rail, so op and on see the same load whatever the latch holds (a first cut with the
* input at the top of a NAND stack showed a state-dependent offset above 10 mV).
*
* Offset: Avt of sg13_lv_nmos is 3.9 mV.um; 8u/0.13u pairs give 3.8 mV per device and
* about 7.6 mV rms input-referred for the two pairs together, inside the +-48 mV trim.
.subckt slicer inp inn thp thn ck q qb vdd vss
* tail: clocked switch, wide so the pair sources sit near vss during evaluation
xm0  tl  ck  vss vss sg13_lv_nmos w=8u   l=0.13u ng=4 m=1
* main input pair: 8u for gm at the 0.75 V CM (integration gain) and for matching
xm1  xp  inp tl  vss sg13_lv_nmos w=8u   l=0.13u ng=4 m=1
xm2  xn  inn tl  vss sg13_lv_nmos w=8u   l=0.13u ng=4 m=1
* threshold pair: identical to the main pair so the threshold gain is one at equal CM;
* thn on the inp side so a positive thp - thn raises the threshold
xm1t xp  thn tl  vss sg13_lv_nmos w=8u   l=0.13u ng=4 m=1
xm2t xn  thp tl  vss sg13_lv_nmos w=8u   l=0.13u ng=4 m=1
* cross-coupled NMOS: regeneration; 2u keeps op/on light (wider was no faster at slow)
xm3  op  on  xp  vss sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
xm4  on  op  xn  vss sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
* cross-coupled PMOS: restores the winner to vdd; small, so it fights the fall less
xm5  op  on  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
xm6  on  op  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
* precharge of outputs and of the pair drains (xp/xn reset clears the last decision)
xm7  op  ck  vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
xm8  on  ck  vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
xm9  xp  ck  vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
xm10 xn  ck  vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
* inverted set and reset: sn = not op, rn = not on (low in precharge); small, light load
xisn sn  op  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xisp sn  op  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
xirn rn  on  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xirp rn  on  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
* q: set by op low (2u PMOS), reset by rn high (1.5u NMOS), each drives 15 fF + 2 fF
xqu  q   op  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
xqd  q   rn  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
* q keepers: up while qb = 0 unless reset (rn), down while qb = 1 unless set (op low)
xqk1 k1  rn  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xqk2 q   qb  k1  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xqk3 q   qb  k2  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xqk4 k2  op  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* qb: the mirror image (set by on low, reset by sn high)
xbu  qb  on  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
xbd  qb  sn  vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xbk1 k3  sn  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xbk2 qb  q   k3  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xbk3 qb  q   k4  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xbk4 k4  on  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* wire load, removed when drawn: q/qb run to deser4 and, for data slicers, across the
* lane to the opposite half's dfe_tap (about 100 um)
cwq  q   vss 15f
cwqb qb  vss 15f
.ends slicer
