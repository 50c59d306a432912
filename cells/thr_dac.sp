* thr_dac: slicer threshold DAC, 6-bit signed trim plus 8-bit signed level.
*
* ports: t5 t4 t3 t2 t1 t0 l7 l6 l5 l4 l3 l2 l1 l0 ls thp thn vdd vss
*   (the architecture's list plus ls, the level's sign; codes CMOS, 1 = vdd, MSB first)
*
* Output: threshold of the slicer, input-referred, vth = thp - thn =
*     LSB_T * c  +  (ls ? -1 : +1) * LSB_L * l
*   c = trim, two's complement t5..t0 (t5 weighs -32): -32..+31, 0 at all-zero code;
*       offset binary {~t5,t4..t0} rises monotonically with the threshold, so the
*       calibration's binary search runs on that word (set a bit, keep it while the slicer
*       still gives > 50 % ones with the input shorted).
*   l = level, unsigned l7..l0: 0..255; ls = 1 makes the level negative while the trim
*       keeps its sign (training step 3 tracks +level on ones and -level on zeros).
*   A second review of the plan found that an unsigned level cannot give the -level that
*   training's step 3 needs on zeros; the sign input ls answers it, one port added to the
*   architecture's list (after l0). Data slicers tie l7..l0 and ls to vss.
*   Nominal LSBs (tt, 1.2 V): trim 1.5 mV (range -48..+46.5 mV), level 1.25 mV
*   (0..318.75 mV, either sign). Both scale with vdd (ratio of rppd resistors times vdd;
*   no kit reference exists in the lane) and with the slicer's threshold-pair gain.
*   Measured input-referred at the slicer (bench `slicer`, schematic, input CM 0.75 V):
*     corner      trim LSB   level LSB   level at 255, ls=0 / ls=1
*     tt          1.53 mV    1.32 mV     +337 / -339 mV
*     slow        1.21 mV    1.04 mV     +266 / -261 mV
*     slow_cold   1.14 mV    0.98 mV     +249 / -248 mV
*     fast        1.69 mV    1.58 mV     +402 / <= -410 mV (search window edge)
*   i.e. trim -25 % / +10 %, level -26 % / +20 % about nominal. At DC (thp - thn, dev
*   bench) the spread is about vdd's, +-5 %; the rest is the slicer's threshold gain,
*   since thp/thn CM follows 0.625*vdd while the bench holds the input CM at 0.75 V, and
*   the unit sinks' DIBL (their drains follow thp/thn). Open: a fixed CM, or one that
*   follows the summer's, and cascoded sinks would hold the LSBs near +-5 %.
*   thp/thn common mode 0.625*vdd (0.75 V at 1.2 V), constant over codes (level cells
*   split their current when off), to sit at the summer's output CM so the threshold
*   pair's gain is one. Output resistance about 16 kOhm per side, 200 fF cap_cmim each
*   absorbs the slicer's kickback; a code change settles in about 20 ns.
*   Supply current 33 uA at tt (DC, dev bench).
*
* Structure: a current-steering DAC into two rppd loads. Every unit is an NMOS sink on one
* gate line nb; binary weights are m = 2^i of one unit, so the transfer is monotonic by
* construction at every corner (without mismatch). A small OTA holds the reference sink's drain at
* 0.25*vdd below 3 rppd units, so the unit current is vdd/(4*R_u)/64 (R_u = 150 kOhm) and each LSB
* is vdd * R_L / R_u times a fixed number: resistor corners and device Vt cancel.
* Unit sinks are W=0.5u/0.607u, L=2u (weak to moderate inversion at about 35-40 nA,
* sigma(I) about 8 % by Avt): by estimate the trim DNL stays under 1 LSB and the level's
* MSB step may miss by about 1 LSB in silicon; not yet simulated with mismatch.
.subckt thr_dac t5 t4 t3 t2 t1 t0 l7 l6 l5 l4 l3 l2 l1 l0 ls thp thn vdd vss
*
* ---- loads: R_L from a common top node; R_c sets the CM drop to 0.375*vdd ----
* R_L = 16.1 kOhm (w=1u, l=61.75u): LSB = 2*R_L*I_unit; the units run about 11 % above
* I_ref/64 (their drains sit 0.35 V above the reference's), calibrated here at tt
xrlp top thp vss rppd w=1u l=61.75u
xrln top thn vss rppd w=1u l=61.75u
* R_c = 10.7 kOhm: I_tot*(R_c + R_L/2) = 0.45 V at 1.2 V (CM 0.75 V)
xrc  vdd top vss rppd w=1u l=41.17u
* kickback reservoir: 200 fF cap_cmim each side (slicer gate-drain charge about 2 fC)
xcp  thp vss cap_cmim w=11.5u l=11.5u
xcn  thn vss cap_cmim w=11.5u l=11.5u
*
* ---- reference: I_ref = 0.75*vdd / R_ref = 2 uA at 1.2 V, 64 level units ----
* seven equal rppd units (w=0.5u, l=288.3u, 150 kOhm each): 3 over 1 set vx = 0.25*vdd;
* R_ref is 3 units (450 kOhm) from vdd to the reference sink's drain dr; the OTA holds dr
* at vx. The long-L sinks need only 0.15-0.30 V on nb, so the OTA works near vss.
xra1 vdd va1 vss rppd w=0.5u l=288.3u
xra2 va1 va2 vss rppd w=0.5u l=288.3u
xra3 va2 vx  vss rppd w=0.5u l=288.3u
xrb  vx  vss vss rppd w=0.5u l=288.3u
xrr1 vdd vr1 vss rppd w=0.5u l=288.3u
xrr2 vr1 vr2 vss rppd w=0.5u l=288.3u
xrr3 vr2 dr  vss rppd w=0.5u l=288.3u
* reference sink: 64 level units on nb
xmr  dr  nb  vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=64
* OTA: PMOS pair (inputs at 0.3 V), NMOS mirror; dr on the diode side is the
* non-inverting input. Its output is nb, whose gate load (all unit sinks, a few pF)
* is the dominant pole. Start-up: nb = 0 leaves dr at vdd, which drives nb up.
xa1  o1  dr  ts  vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xa2  nb  vx  ts  vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xl1  o1  o1  vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xl2  nb  o1  vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
* OTA tail: about 1-2 uA, mirrored from a long NMOS (gate at vdd) used as a bias resistor
xtl  ts  pbt vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xbd  pbt pbt vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xbn  pbt vdd vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1
* nb decoupling: keeps the sinks' gate quiet when codes and the slicer kick the drains
xcnb nb  vss cap_cmim w=10u l=10u
*
* ---- code inverters (complements for the steering pairs), minimum size ----
xit5n t5b t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit5p t5b t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xit4n t4b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit4p t4b t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xit3n t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit3p t3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xit2n t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit2p t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xit1n t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit1p t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xit0n t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit0p t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil7n l7b l7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil7p l7b l7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil6n l6b l6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil6p l6b l6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil5n l5b l5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil5p l5b l5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil4n l4b l4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil4p l4b l4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil3n l3b l3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil3p l3b l3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil2n l2b l2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil2p l2b l2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil1n l1b l1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil1p l1b l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil0n l0b l0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil0p l0b l0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xilsn lsb ls vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xilsp lsb ls vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
*
* ---- trim: unit W=0.607u L=2u (1.2 x the level unit's current), m = 2^i ----
* bit = 1 steers its current into thn (raises thp - thn); t5 steers the other way, which
* makes the word two's complement; the fixed unit into thp centres code 0 at 0 V.
* switches: NMOS 0.3u/0.13u, m = the bit's weight, so every switch carries the same
* current density and every sink sees the same drain voltage (DIBL would skew the weights)
xst0  st0 nb vss vss sg13_lv_nmos w=0.607u l=2u ng=1 m=1
xsw0a thn t0 st0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsw0b thp t0b st0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xst1  st1 nb vss vss sg13_lv_nmos w=0.607u l=2u ng=1 m=2
xsw1a thn t1 st1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xsw1b thp t1b st1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xst2  st2 nb vss vss sg13_lv_nmos w=0.607u l=2u ng=1 m=4
xsw2a thn t2 st2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xsw2b thp t2b st2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xst3  st3 nb vss vss sg13_lv_nmos w=0.607u l=2u ng=1 m=8
xsw3a thn t3 st3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xsw3b thp t3b st3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xst4  st4 nb vss vss sg13_lv_nmos w=0.607u l=2u ng=1 m=16
xsw4a thn t4 st4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
xsw4b thp t4b st4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
xst5  st5 nb vss vss sg13_lv_nmos w=0.607u l=2u ng=1 m=32
xsw5a thp t5 st5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
xsw5b thn t5b st5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
* fixed unit into thp through an always-on switch (matches the others' drain voltage)
xstf  stf nb vss vss sg13_lv_nmos w=0.607u l=2u ng=1 m=1
xswf  thp vdd stf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
*
* ---- level: two half cells A and B per bit, unit W=0.5u L=2u (31.25 nA), m = 2^i ----
* off: A into thp, B into thn (no differential, same CM); on: both into the bus lv,
* which ls steers into thn (ls = 0, positive level) or thp (ls = 1, negative level).
* bit l7
xla7  la7 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=128
xlb7  lb7 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=128
xlaon7 lv l7 la7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=128
xlaof7 thp l7b la7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=128
xlbon7 lv l7 lb7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=128
xlbof7 thn l7b lb7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=128
* bit l6
xla6  la6 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=64
xlb6  lb6 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=64
xlaon6 lv l6 la6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64
xlaof6 thp l6b la6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64
xlbon6 lv l6 lb6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64
xlbof6 thn l6b lb6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64
* bit l5
xla5  la5 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=32
xlb5  lb5 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=32
xlaon5 lv l5 la5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
xlaof5 thp l5b la5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
xlbon5 lv l5 lb5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
xlbof5 thn l5b lb5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
* bit l4
xla4  la4 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16
xlb4  lb4 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=16
xlaon4 lv l4 la4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
xlaof4 thp l4b la4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
xlbon4 lv l4 lb4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
xlbof4 thn l4b lb4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
* bit l3
xla3  la3 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=8
xlb3  lb3 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=8
xlaon3 lv l3 la3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xlaof3 thp l3b la3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xlbon3 lv l3 lb3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xlbof3 thn l3b lb3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
* bit l2
xla2  la2 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=4
xlb2  lb2 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=4
xlaon2 lv l2 la2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xlaof2 thp l2b la2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xlbon2 lv l2 lb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xlbof2 thn l2b lb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
* bit l1
xla1  la1 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=2
xlb1  lb1 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=2
xlaon1 lv l1 la1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xlaof1 thp l1b la1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xlbon1 lv l1 lb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xlbof1 thn l1b lb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
* bit l0
xla0  la0 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
xlb0  lb0 nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
xlaon0 lv l0 la0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlaof0 thp l0b la0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbon0 lv l0 lb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbof0 thn l0b lb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* sign switch: carries up to 510 units (16 uA); 256 switch units keep lv within a few mV
* of the output it feeds, so the level cells' sinks see the same drain voltage as the rest
xlsn  thn lsb lv vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=256
xlsp  thp ls  lv vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=256
* wire load, removed when drawn: thp/thn run about 20 um to the slicer's threshold pair
cwthp thp vss 3f
cwthn thn vss 3f
.ends thr_dac
