* summer: half-rate current summer. Main NMOS pair on the ctle output, rppd loads to vdd,
* CMFB through PMOS current sources; the xt_gm and dfe_tap branches add their currents at
* outp/outn.
* Ports: inp inn (ctle outp/outn, CM 0.85 V, 0.83-0.875 V over corners),
*        outp outn (CM 0.75 V; outp rises with inp), ibn (the lane's NMOS mirror gate,
*        20 uA into 2/0.5 um), vdd, vss.
* Gain: R_out / (R_deg/2 + 1/gm), about 1.8 (1.72 slow .. 1.90 slow_cold). R_L = 1.15 kohm
* sets tau_out = R_out x C_out to 69-81 ps (design review R6: <= 90 ps) with two slicers
* (2 x 10 fF), one dfe_tap, two xt_gm and the wire on each output.
* CM: R_L to vdd alone would put the CM at vdd - R_L x I/2, moving with vdd and with the
* branches' tails (tap up to 160 uA, each weight up to 570 uA). The main tails alone always
* pull the outputs below 0.75 V (0.6 mA x 0.9 kohm = 0.54 V > 1.26 - 0.75 at fast); the
* PMOS sources give back the difference, 0.1-0.5 mA a side over corners and codes. A
* two-stage amplifier sets them from the outputs' mean (rppd sense) against a local
* reference. R_L to vdd keeps the CM node low-ohmic: the CM loop has one dominant pole (at x)
* and slicer kickback settles with tau_out.
* Measured, first cut (signoff sim, schematic, bench summer, tt/slow/slow_cold/fast):
* CM 0.740-0.763 V over tap and weight codes 0 and 63; tau_out 73/79/80/69 ps; gain
* 1.80/1.72/1.90/1.85; main cursor 179/171/189/181 mV for a +-0.1 V input step.
* Benches need no .nodeset for this cell.
.subckt summer inp inn outp outn ibn vdd vss
* ---- loads ----
xrlp vdd outp vss rppd w=2u l=8.7u        ; R_L 1.15 kohm (260 ohm/sq x 4.35 sq + heads)
xrln vdd outn vss rppd w=2u l=8.7u
* ---- main pair, source-degenerated, two tails ----
xm1 outn inp sp vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1   ; gm about 5 mS at 0.6 mA: 1/gm small against R_deg/2; wider costs tau
xm2 outp inn sn vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xrd sp sn vss rppd w=2u l=4.1u            ; R_deg 0.55 kohm: gain R_out/(R_deg/2 + 1/gm) about 1.75, linear to +-0.25 V in
xt1 sp nbt vss vss sg13_lv_nmos w=120u l=0.5u ng=30 m=1   ; 30 x 20 uA = 0.6 mA: > (1.26-0.75)/0.9k at fast, so the PMOS never has to sink
xt2 sn nbt vss vss sg13_lv_nmos w=120u l=0.5u ng=30 m=1   ; 2x less dense than ibn's diode: lower Vdsat (slow_cold headroom)
xpt nbt pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1        ; 20 uA copy into the tails' own diode
xnt nbt nbt vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1      ; tails' diode, 4/0.5 um at 20 uA, same 4 um fingers
* ---- CMFB: PMOS sources, sense, reference, amplifier ----
xmpp outp vcmfb vdd vdd sg13_lv_pmos w=24u l=0.2u ng=12 m=1   ; supplies 0.1-0.45 mA per side over corners and codes; L=0.2 for ro
xmpn outn vcmfb vdd vdd sg13_lv_pmos w=24u l=0.2u ng=12 m=1
xrsp outp vcm vss rppd w=0.5u l=40u        ; 20.9 kohm sense: loads R_L by 5 %
xrsn outn vcm vss rppd w=0.5u l=40u
xrsd vcm vss vss rppd w=0.5u l=24.3u       ; 12.7 kohm: vcm = 0.549 x output CM (0.41 V), room over the amplifier's PMOS pair
* Reference for the sensed CM (0.549 x 0.75 V = 0.412 V): rppd from vdd into rppd + NMOS
* diode, then a high-ohm divider. The diode's Vgs rises at ss as vdd falls at slow and
* falls at ff as vdd rises; sized by a sweep of 210 variants (diode size, both resistors)
* to hold the reference within 3 mV over the four corners.
xrr1 vdd vrg vss rppd w=1u l=53.7u         ; 14 kohm
xrr2 vrg vr2 vss rppd w=1u l=17.2u         ; 4.5 kohm
xmr vr2 vr2 vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1       ; about 35 uA
xrra vrg vrs vss rppd w=0.5u l=76u         ; 39.6 kohm
xrrb vrs vss vss rppd w=0.5u l=118.8u      ; 61.8 kohm: sets the CM target, 0.745 V at tt
* CM amplifier, two stages. Stage 1: PMOS pair (its input at 0.41 V leaves the tail room
* at slow_cold), NMOS mirror, inverting from vcm to x. Stage 2: NMOS sink xcs, a replica
* of the mirror devices, so x balances at the mirror's own voltage at every corner
* (no systematic offset), into a PMOS diode that is the loads' mirror reference (1:24).
* A high CM lowers x, cuts the diode current and the loads' current with it.
xo1 x vcm ot vdd sg13_lv_pmos w=16u l=2u ng=4 m=1         ; weak inversion, 10 uA each
xo2 oa vrs ot vdd sg13_lv_pmos w=16u l=2u ng=4 m=1
xo3 oa oa vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
xo4 x oa vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
xot ot pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1         ; tail, 20 uA
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1         ; PMOS bias diode
xnb pb ibn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1      ; 1 x ibn = 20 uA into it
xcs vcmfb x vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1       ; replica of xo3/xo4, sinks 4-20 uA
xpd vcmfb vcmfb vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 m=1  ; diode, 1:24 to xmpp/xmpn
xcc x vss cap_cmim w=30u l=30u             ; 1.35 pF: dominant pole of the CM loop, at x
* ---- wire load, removed when drawn ----
* wire load: none here; the drawn front end's extracted netlist carries it, and the block
* bench adds its estimate for the route to two slicers
.ends summer
