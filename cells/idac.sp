* idac: 6-bit binary current DAC for the dfe_tap and xt_gm tails.
* Ports: c5..c0 (CMOS, 1 = vdd = bit on, MSB first), iref (the lane's ibn mirror gate),
*        iout (sinks code x I_LSB from the pair's common source), vdd, vss.
* Parameter k (default 1): units per LSB. One LSB cannot serve both uses:
*   k = 1 for the dfe_tap: I_LSB 2 uA nominal; measured with iout at 0.65 V (bench idac)
*     2.36/2.22/2.14/2.56 uA at tt/slow/slow_cold/fast: h1 range 115-125 mV (bench summer);
*   k = 4 for xt_gm: with iout at 0.3 V 2.11/2.01/1.88/2.26 uA a unit, so 8.4 uA a weight
*     LSB at tt, 530 uA full scale: the weight needs about four times the tap's current.
* The LSB depends on iout's voltage (about 12 % between 0.3 V and 0.65 V, output
* conductance of the units); state it per use.
* Reference: a 2/0.5 um copy of ibn (20 uA) into a PMOS mirror that halves it (2:1 units)
* and feeds a local diode of five 4/4 um units; each DAC unit is one more 4/4 um device on
* that gate, 2 uA. Units and local diode share one geometry, so the ratio holds over
* corners (a first cut with 0.2 um wide units, mirrored from ibn directly, moved the LSB
* from 1.36 to 2.82 uA across corners).
* 16 um2 at W/L = 1 keeps unit mismatch small and the units out of weak inversion:
* mismatch, 30 samples (bench idac): DNL at most 0.30/0.37/0.35 LSB at tt/slow_cold/fast,
* monotonic in every sample. 8/2 um units gave 0.41 LSB at tt.
* Bit i is k x 2^i units in parallel (m), each with its own share of the switch, so every
* unit sees the same gate, Vds and switch drop: without mismatch DNL is nil.
* The switch is at each unit's foot. A code step that switches many units disturbs the
* summer CM while the new units come up: on a 31 -> 32 weight step (k = 4, both weights)
* the summer CM rises by 99-122 mV and settles to 2 mV in 20-37 ns (bench summer). A
* ten-device series stack per unit settled in about 20 ns more; a top switch dumped charge
* from iout (0.34 V CM dip); 8/2 um units rose 51-58 mV but failed the DNL margin above.
* Codes move one LSB per LMS update, so only major carries show this.
* Static current: 30 uA for the reference branches.
* Transfer measured with iout held at 0.3 V and at 0.65 V (bench idac).
.subckt idac c5 c4 c3 c2 c1 c0 iref iout vdd vss k=1
xmr pr iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1     ; 20 uA copy of ibn
xpd pr pr vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2       ; PMOS diode, two units
xpm g pr vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1        ; one unit: 10 uA into the local diode
xnd g g vss vss sg13_lv_nmos w=4u l=4u ng=1 m=5           ; local diode, five units at 2 uA each
xcg g vss cap_cmim w=15u l=15u                             ; 0.34 pF on the unit gates: holds g when a bit's Cgs switches
xs0 iout g f0 vss sg13_lv_nmos w=4u l=4u ng=1 m={1*k}   ; 2 uA a unit, 16 um2 for matching
xw0 f0 c0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={1*k}   ; foot switch, 1/0.13 um a unit: under 1 mV at 2 uA with its gate at vdd
xs1 iout g f1 vss sg13_lv_nmos w=4u l=4u ng=1 m={2*k}
xw1 f1 c1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={2*k}
xs2 iout g f2 vss sg13_lv_nmos w=4u l=4u ng=1 m={4*k}
xw2 f2 c2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={4*k}
xs3 iout g f3 vss sg13_lv_nmos w=4u l=4u ng=1 m={8*k}
xw3 f3 c3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={8*k}
xs4 iout g f4 vss sg13_lv_nmos w=4u l=4u ng=1 m={16*k}
xw4 f4 c4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={16*k}
xs5 iout g f5 vss sg13_lv_nmos w=4u l=4u ng=1 m={32*k}
xw5 f5 c5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={32*k}
.ends idac
