* ============================================================================
* thr_trim -- data slicer threshold: 6-bit signed trim, no level
* ============================================================================
* thp - thn = LSB_T x c, c two's complement t5..t0 (-32..+31). thr_dac's trim without its
* level: the same reference, unit current, cascoded trim sinks, R_L and output caps, in
* 49 MOSFETs against thr_dac's 149.
* DC figures beside thr_dac at level 0 (bench trim):
*     corner       LSB_T      thr_dac     CM at c = 0   thr_dac     supply    thr_dac
*     tt           1.549 mV   1.546 mV    0.7623 V      0.7631 V    26.1 uA   61.4 uA
*     slow         1.579 mV   1.575 mV    0.7612 V      0.7586 V    20.7 uA   52.3 uA
*     slow_cold    1.531 mV   1.526 mV    0.7670 V      0.7676 V    23.3 uA   55.5 uA
*     fast         1.537 mV   1.534 mV    0.7575 V      0.7581 V    32.9 uA   72.4 uA
* Over all codes the CM moves under 0.15 mV and the smallest step is 0.997 LSB.
* CM loop broken at xc1's gate: unity gain at 1.8-7.5 MHz, phase margin 68-74 degrees and
* gain margin 20-31 dB over the four corners. A 2 fC kick into each output moves top by
* about 3 mV, back within 1 mV in 50 ns.
* A 16-LSB trim step settles to 8 uV in 100 ns (thr_dac 1.3 uV), because a switched
* sink's drain swings about 0.2 V between its PMOS and NMOS state and kicks vc and top.
* As in thr_dac, the operating point needs gmin stepping: the unit current's loop does
* not converge by Newton alone.
.subckt thr_trim t5 t4 t3 t2 t1 t0 thp thn vdd vss
* ---- reference: thr_dac's copy of the summer's CM reference ------------------------
xrr1  vdd vrg vss rppd w=0.5u l=107.4u                   ; 56 kohm
xrr2  vrg vr2 vss rppd w=0.5u l=34.4u                    ; 18 kohm
xmr   vr2 vr2 vss vss sg13_lv_nmos w=0.55u l=1u ng=1 m=1
xrra  vrg vrs vss rppd w=0.5u l=304u                     ; 158 kohm
xrrb  vrs vss vss rppd w=0.5u l=475.2u                   ; 247 kohm: vrs = 0.61 vrg

* ---- OTA bias: about 1.4 uA a branch -----------------------------------------------
xbn   pbt vdd vss vss sg13_lv_nmos w=0.3u l=40u ng=1 m=1 ; long NMOS as the bias resistor
xbd   pbt pbt vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xbop  nbo pbt vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xbo   nbo nbo vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1

* ---- unit current: vrs across R_ref, PMOS units 0.5u/16u at 117 nA ------------------
xf1   of  s   tf  vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xf2   pg  vrs tf  vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
xf3   of  of  vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1    ; long: Vds of of and pg differ
xf4   pg  of  vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1
xft   tf  pbt vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
xcpg  pg  vss cap_cmim w=14u l=14u                       ; 0.3 pF, dominant pole
xmp   s   pg  vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 m=32
xrref s   vss vss rppd w=0.5u l=211.4u                   ; R_ref 110 kohm = 5.5 R_L

* trim diode: 10 PMOS units into 32 sink units, 36.7 nA each
xmp4  nbt pg  vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 m=10
xnrt  nbt nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=32

* cascode gate as in thr_dac, 58.75 nA a unit
xmp3  vc  pg  vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 m=16
xcb1  vc  vc  cb  vss sg13_lv_nmos w=0.5u l=1u ng=1 m=32
xcb2  cb  cb  vss vss sg13_lv_nmos w=1u l=2u ng=1 m=32
xcvc  vc  vss cap_cmim w=30u l=30u                       ; 1.35 pF against the cascodes' kick

* ---- loads and output CM ------------------------------------------------------------
* The trim sinks draw 64 units whatever the code, 32 a side on average, so the outputs'
* CM is top less R_L x 32 units: a ratio of rppd resistors times vrs, which tracks vrg.
* The loop therefore holds a divided copy of top at vrg.
xrlp  top thp vss rppd w=0.5u l=38.33u                   ; R_L 20 kohm
xrln  top thn vss rppd w=0.5u l=38.33u
xcp   thp vss cap_cmim w=11.5u l=11.5u                   ; 200 fF: slicer kickback (about 2 fC)
xcn   thn vss cap_cmim w=11.5u l=11.5u
xtop  top g   vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1  ; 4.5 uA: trim 2.35 plus divider 2.1
xrda  top topd vss rppd w=0.5u l=92u                     ; 48 kohm
xrdb  topd vss vss rppd w=0.5u l=619u                    ; 323 kohm: topd = 0.870 top
xctop top vss cap_cmim w=20u l=20u                       ; 0.6 pF against the CM kickback

* Miller compensation from g to top with a nulling resistor: top's only DC load is the
* 370 kohm divider, so its pole is low. A 0.6 pF xcc without xrz left 37 degrees at fast.
xcc   g   gz  cap_cmim w=14u l=14u                       ; 0.3 pF
xrz   gz  top vss rppd w=0.5u l=200u                     ; 104 kohm

* CM OTA: thr_dac's, with topd in place of its replica
xc1   oc  topd tc vss sg13_lv_nmos w=4u l=4u ng=1 m=1
xc2   g   vrg  tc vss sg13_lv_nmos w=4u l=4u ng=1 m=1
xc3   oc  oc  vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1
xc4   g   oc  vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1
xct   tc  nbo vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1

* ---- trim: cascoded unit sinks on nbt, m = 2^i ---------------------------------------
* Each bit steers its sink with an NMOS and a PMOS on the same code line, so no
* complement inverters are needed. The PMOS passes 1.2 uA with 40 mV across it at
* slow_cold. A bit at 1 sinks from thn and raises thp - thn, t5 the other way.
xst0   kst0 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xcst0  st0  vc  kst0 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xsw0a  thn  t0  st0  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsw0b  thp  t0  st0  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

xst1   kst1 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=2
xcst1  st1  vc  kst1 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=2
xsw1a  thn  t1  st1  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsw1b  thp  t1  st1  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

xst2   kst2 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=4
xcst2  st2  vc  kst2 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=4
xsw2a  thn  t2  st2  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsw2b  thp  t2  st2  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

xst3   kst3 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=8
xcst3  st3  vc  kst3 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=8
xsw3a  thn  t3  st3  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xsw3b  thp  t3  st3  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

xst4   kst4 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=16
xcst4  st4  vc  kst4 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=16
xsw4a  thn  t4  st4  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
xsw4b  thp  t4  st4  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2

xst5   kst5 nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=32
xcst5  st5  vc  kst5 vss sg13_lv_nmos w=0.5u l=1u ng=1 m=32
xsw5a  thp  t5  st5  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
xsw5b  thn  t5  st5  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4

* fixed unit into thp: code 0 at 0 V
xstf   kstf nbt vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xcstf  stf  vc  kstf vss sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xswf   thp  vdd stf  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* ---- wire load, removed when drawn: thp/thn run about 20 um to the threshold pair ----
cwthp  thp vss 3f
cwthn  thn vss 3f
.ends thr_trim
