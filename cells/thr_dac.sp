* ============================================================================
* thr_dac -- slicer threshold: 6-bit signed trim plus 8-bit signed level
* ============================================================================
* Threshold, input-referred at the slicer:  thp - thn = LSB_T x c + (ls ? -1 : +1) x LSB_L x l
*   c  trim, two's complement t5..t0 (-32..+31); offset binary {~t5,t4..t0} rises with it
*   l  level l7..l0 (0..255), ls its sign
* thr_dac serves the error slicers. The data slicers use thr_trim, which has the trim alone.
* LSBs input-referred at the slicer (bench slicer, schematic, input CM 0.75 V):
*     corner       trim LSB    level LSB ls=0 / ls=1    level at 255, ls=0 / ls=1
*     tt           1.514 mV    2.405 / 2.423 mV         +613 / -618 mV
*     slow         1.531 mV    2.397 / 2.415 mV         +611 / -616 mV
*     slow_cold    1.554 mV    2.421 / 2.435 mV         +617 / -621 mV
*     fast         1.459 mV    2.335 / 2.367 mV         +596 / -604 mV
*   i.e. trim 1.51 mV -3.4/+2.9 % (range -48..+47 mV at tt), level 2.40 mV -2.7/+1.5 %.
*   At DC (thp - thn) the spread is under +-2 % (trim 1.53-1.57, level 2.381-2.400 mV):
*   each LSB is a fixed voltage (vrs) times a ratio of rppd resistors, not a share of vdd;
*   the rest is the threshold pair's gain at the 5-18 mV between the bench's input CM and
*   this DAC's output CM.
* Full scale: 1.3 x the largest main cursor at the summer (416 mV, design review N2) is
* 541 mV; the level reaches 596 mV or more in either sign at every corner (design 560 mV).
* Output CM: the summer's reference copied (vrs = 0.549 x CM), so thp/thn sit at the
* summer's output CM, 0.758-0.768 V over corners (summer 0.757-0.763 at tap and weight 0),
* and move under 2 mV over all codes: the threshold pair's gain stays one.
* A full-scale level or sign step settles to 1 mV in about 90 ns (R_L with the outputs'
* 200 fF and the cascodes' drains); one LSB in a few ns. Supply 61/52/56/72 uA
* (tt/slow/slow_cold/fast).
.subckt thr_dac t5 t4 t3 t2 t1 t0 l7 l6 l5 l4 l3 l2 l1 l0 ls thp thn vdd vss
* ---- reference: the summer's CM reference at a quarter of its current --------------
* resistors 4x, diode w/4; w=0.55u swept: vrs within -1.5/-0.5/+3.6/-3.1 mV of the summer's
xrr1  vdd vrg vss rppd w=0.5u l=107.4u                   ; 56 kohm
xrr2  vrg vr2 vss rppd w=0.5u l=34.4u                    ; 18 kohm
xmr   vr2 vr2 vss vss sg13_lv_nmos w=0.55u l=1u ng=1 m=1
xrra  vrg vrs vss rppd w=0.5u l=304u                     ; 158 kohm
xrrb  vrs vss vss rppd w=0.5u l=475.2u                   ; 247 kohm: vrs = 0.61 vrg = 0.414-0.420 V
* ---- OTA bias: about 1.4 uA a branch -------------------------------------------------
xbn   pbt vdd vss vss sg13_lv_nmos w=0.3u l=40u ng=1 m=1 ; long NMOS as the bias resistor
xbd   pbt pbt vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xbop  nbo pbt vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xbo   nbo nbo vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
* ---- unit current: vrs across R_ref, PMOS units 0.5u/16u at 117 nA --------------------
* OTA holds s at vrs (PMOS pair: inputs at 0.41 V); xmp carries vrs / R_ref = 3.76 uA
xf1   of  s   tf  vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xf2   pg  vrs tf  vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xf3   of  of  vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1    ; long: Vds of of and pg differ
xf4   pg  of  vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1
xft   tf  pbt vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xcpg  pg  vss cap_cmim w=14u l=14u                       ; 0.3 pF, dominant pole
xmp   s   pg  vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 m=32
xrref s   vss vss rppd w=0.5u l=211.4u                   ; R_ref 110 kohm = 5.5 R_L
* level diode: 16 of 32 PMOS units (1.88 uA) into 32 sink units, 58.75 nA each
xmp2  nb  pg  vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 m=16
xnr   nb  nb  vss vss sg13_lv_nmos w=1u l=2u ng=1 m=32
* trim diode: 10 PMOS units, 5/8 of the level's, so LSB_T = 5/8 LSB_L with equal devices
xmp4  nbt pg  vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 m=10
xnrt  nbt nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=32
* cascode gate: a cascode and a sink unit stacked as diodes; every sink's drain sits at nb,
* like the diodes' (the sinks' own Vds moved them 14 % from 0.25 to 1.05 V, even at L=16u)
xmp3  vc  pg  vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 m=16
xcb1  vc  vc  cb  vss sg13_lv_nmos w=0.5u l=1u ng=1 m=32
xcb2  cb  cb  vss vss sg13_lv_nmos w=1u l=2u ng=1 m=32
xcvc  vc  vss cap_cmim w=30u l=30u                       ; 1.35 pF against the cascodes' kick
* ---- loads: R_L from top, top held so that the outputs' CM is the summer's -----------
* LSB_L = 2 x 58.75 nA x R_L; top = CM + R_L x (255 + 20) units = 1.09 V, 50 mV under vdd at slow
xrlp  top thp vss rppd w=0.5u l=38.33u                   ; R_L 20 kohm
xrln  top thn vss rppd w=0.5u l=38.33u
xcp   thp vss cap_cmim w=11.5u l=11.5u                   ; 200 fF: slicer kickback (about 2 fC)
xcn   thn vss cap_cmim w=11.5u l=11.5u
xtop  top g   vdd vdd sg13_lv_pmos w=20u l=0.2u ng=2 m=1 ; triode at slow, 40 uA at 50 mV
xrpt  vdd top vss rppd w=1u l=22.9u                      ; 6 kohm: top stays low-ohmic where xtop saturates
* replica of one output at a quarter of its current: 4 R_L into 35 units plus the divider
* (2 uA), i.e. (255 x 58.75 + 32 x 36.7 nA) / 4 in all; rep is the outputs' CM at every code
xrrp  top rep vss rppd w=0.5u l=153.7u                   ; 4 R_L
xcrep rep vc  srp vss sg13_lv_nmos w=0.5u l=1u ng=1 m=35
xsrep srp nb  vss vss sg13_lv_nmos w=1u l=2u ng=1 m=35
xrda  rep repd vss rppd w=0.5u l=70.7u                   ; repd = 0.9004 rep: at the CM
xrdb  repd vss vss rppd w=0.5u l=640.5u                  ; target repd equals vrg (0.61/0.549)
* CM OTA: NMOS pair at 0.68 V, so its output reaches xtop's gate at fast (0.86 V)
xc1   oc  repd tc vss sg13_lv_nmos w=4u l=4u ng=1 m=1
xc2   g   vrg  tc vss sg13_lv_nmos w=4u l=4u ng=1 m=1
xc3   oc  oc  vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1
xc4   g   oc  vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1
xct   tc  nbo vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
xcg   g   vss cap_cmim w=20u l=20u                       ; 0.6 pF, dominant pole
* ---- code complements, minimum inverters ---------------------------------------------
xit5n  t5b t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit5p  t5b t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xit4n  t4b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit4p  t4b t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xit3n  t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit3p  t3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xit2n  t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit2p  t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xit1n  t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit1p  t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xit0n  t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xit0p  t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil7n  l7b l7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil7p  l7b l7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil6n  l6b l6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil6p  l6b l6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil5n  l5b l5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil5p  l5b l5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil4n  l4b l4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil4p  l4b l4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil3n  l3b l3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil3p  l3b l3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil2n  l2b l2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil2p  l2b l2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil1n  l1b l1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil1p  l1b l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xil0n  l0b l0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xil0p  l0b l0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xilsn  lsb ls vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xilsp  lsb ls vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* ---- trim: cascoded unit sinks on nbt, m = 2^i; switches 0.3u/0.13u, one per 8 units ----
* bit = 1 sinks its current from thn (raises thp - thn); t5 the other way (two's complement);
* the fixed unit into thp centres code 0 at 0 V
xst0   kst0 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xcst0  st0 vc kst0 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xsw0a  thn t0 st0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsw0b  thp t0b st0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xst1   kst1 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2
xcst1  st1 vc kst1 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=2
xsw1a  thn t1 st1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsw1b  thp t1b st1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xst2   kst2 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4
xcst2  st2 vc kst2 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=4
xsw2a  thn t2 st2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsw2b  thp t2b st2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xst3   kst3 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
xcst3  st3 vc kst3 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=8
xsw3a  thn t3 st3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsw3b  thp t3b st3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xst4   kst4 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=16
xcst4  st4 vc kst4 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=16
xsw4a  thn t4 st4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xsw4b  thp t4b st4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xst5   kst5 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=32
xcst5  st5 vc kst5 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=32
xsw5a  thp t5 st5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xsw5b  thn t5b st5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xstf   kstf nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xcstf  stf vc kstf vss sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xswf   thp vdd stf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* ---- level: half cells A and B per bit, cascoded unit sinks on nb, m = 2^i ----------
* off: A into thp, B into thn (no differential, same CM); on: both into lv, which ls steers
* into thn (ls = 0, +level) or thp (ls = 1, -level)
xla7   kla7 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=128
xcla7  la7 vc kla7 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=128
xlb7   klb7 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=128
xclb7  lb7 vc klb7 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=128
xlaon7 lv  l7  la7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
xlaof7 thp l7b la7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
xlbon7 lv  l7  lb7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
xlbof7 thn l7b lb7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
xla6   kla6 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=64
xcla6  la6 vc kla6 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=64
xlb6   klb6 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=64
xclb6  lb6 vc klb6 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=64
xlaon6 lv  l6  la6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xlaof6 thp l6b la6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xlbon6 lv  l6  lb6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xlbof6 thn l6b lb6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
xla5   kla5 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=32
xcla5  la5 vc kla5 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=32
xlb5   klb5 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=32
xclb5  lb5 vc klb5 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=32
xlaon5 lv  l5  la5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xlaof5 thp l5b la5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xlbon5 lv  l5  lb5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xlbof5 thn l5b lb5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xla4   kla4 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=16
xcla4  la4 vc kla4 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=16
xlb4   klb4 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=16
xclb4  lb4 vc klb4 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=16
xlaon4 lv  l4  la4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xlaof4 thp l4b la4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xlbon4 lv  l4  lb4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xlbof4 thn l4b lb4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xla3   kla3 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
xcla3  la3 vc kla3 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=8
xlb3   klb3 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
xclb3  lb3 vc klb3 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=8
xlaon3 lv  l3  la3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlaof3 thp l3b la3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbon3 lv  l3  lb3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbof3 thn l3b lb3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xla2   kla2 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4
xcla2  la2 vc kla2 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=4
xlb2   klb2 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4
xclb2  lb2 vc klb2 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=4
xlaon2 lv  l2  la2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlaof2 thp l2b la2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbon2 lv  l2  lb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbof2 thn l2b lb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xla1   kla1 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2
xcla1  la1 vc kla1 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=2
xlb1   klb1 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2
xclb1  lb1 vc klb1 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=2
xlaon1 lv  l1  la1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlaof1 thp l1b la1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbon1 lv  l1  lb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbof1 thn l1b lb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xla0   kla0 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xcla0  la0 vc kla0 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xlb0   klb0 nb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xclb0  lb0 vc klb0 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xlaon0 lv  l0  la0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlaof0 thp l0b la0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbon0 lv  l0  lb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlbof0 thn l0b lb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* sign: up to 510 units (30 uA), 32 switch units, 10 mV drop
xlsn   thn lsb lv vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
xlsp   thp ls  lv vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
* ---- wire load, removed when drawn: thp/thn run about 20 um to the threshold pair ----
cwthp  thp vss 3f
cwthn  thn vss 3f
.ends thr_dac
