* ============================================================================
* summer -- half-rate current summer, crosstalk branches through cascodes
* ============================================================================
* Main NMOS pair on the ctle output into rppd loads to vdd. The dfe_tap adds its current
* at outp/outn; both xt_gm pairs add theirs at xtp/xtn, which common-gate devices (xcp,
* xcn) carry to outp/outn. Current drawn from xtp is drawn from outp.
* Gain R_out / (R_deg/2 + 1/gm); tau_out = R_out x C_out with two slicers (2 x 10 fF),
* the cascodes' and the tap's drains and the wire on each output (design review R6).
* Weight code and output resistance (design review D4): with the xt_gm drains on the
* outputs, code 63 put 530 uA more through each side, and both the pairs' drain
* conductance and the CM sources' (gds about in proportion to current, 0.39 V of room)
* came in parallel with R_L: main gain -35 % at code 63. Here the weight's current never
* reaches the outputs. The CM loop drives the sources at xtp/xtn, so each cascode carries
* the current that the outputs' own balance leaves (I_RL + I_fixed - I_main - I_tap/2),
* the same at every weight code, and the output sources xfp/xfn carry a fixed current.
* The weight moves only xtp/xtn, which sets the weight's own gain. The sinks xsp/xsn
* keep the cascodes on at code 0, where the pairs carry nothing.
* Headroom: xtp/xtn sit at vcas - Vgs, 0.41-0.51 V over corners, between the xt_gm pair
* (tail 0.16-0.24 V at code 63) and the cascode (its drain 0.69 V at the tap's low side).
* Measured (bench summer, schematic, tt/slow/slow_cold/fast):
*   main output, +-0.1 V step    172.6/159.6/182.1/177.1 mV, 2.8/1.8/1.5/3.0 % less at
*                                weight code 63 (35 % less with the drains on the outputs)
*   gain, tau_out                1.75/1.62/1.84/1.81, 75.5/79.0/81.1/72.2 ps
*   output CM                    0.734-0.765 V over tap and weight codes 0 and 63
*   weight at code 63            1.99/1.60/2.18/2.18 V/V (1.67/1.37/1.86/1.86 before)
*   weight path's delay          25.7/32.3/29.0/21.5 ps behind the main path at code 32
*                                (11.3/13.2/12.7/9.9 ps before): xtp/xtn's pole
*   saturation margin            xt_gm pair 53/20/73/75 mV, cascode 53/47/156/21 mV
*   cascode current              195/107/152/303 uA or more
* Supply 2.1 mA at code 0 and 3.3 mA at code 63 at tt (1.2 and 2.4 mA before).
* Benches need no .nodeset for this cell.
.subckt summer inp inn outp outn xtp xtn ibn vdd vss

* ---- loads ---------------------------------------------------------------------
xrlp  vdd  outp  vss rppd w=2u l=10u                                 $ R_L 1.3 kohm
xrln  vdd  outn  vss rppd w=2u l=10u

* ---- main pair, source-degenerated, two tails ------------------------------------
xm1   outn inp   sp   vss sg13_lv_nmos w=16u  l=0.13u ng=8  m=1      $ gm about 5 mS at 0.6 mA
xm2   outp inn   sn   vss sg13_lv_nmos w=16u  l=0.13u ng=8  m=1
xrd   sp   sn    vss rppd w=2u l=4.1u                                $ R_deg 0.55 kohm
xt1   sp   nbt   vss  vss sg13_lv_nmos w=120u l=0.5u  ng=30 m=1      $ 30 x 20 uA = 0.6 mA
xt2   sn   nbt   vss  vss sg13_lv_nmos w=120u l=0.5u  ng=30 m=1      $ low density: Vdsat at slow_cold
xpt   nbt  pb    vdd  vdd sg13_lv_pmos w=4u   l=1u    ng=2  m=1
xnt   nbt  nbt   vss  vss sg13_lv_nmos w=4u   l=0.5u  ng=1  m=1

* ---- crosstalk branches: cascodes, standing sinks -------------------------------
xcp   outp vcas  xtp  vss sg13_lv_nmos w=24u  l=0.13u ng=6  m=1      $ 32u: +5 ps tau_out; 16u: 7 % less weight
xcn   outn vcas  xtn  vss sg13_lv_nmos w=24u  l=0.13u ng=6  m=1
xsp   xtp  nbs   vss  vss sg13_lv_nmos w=16u  l=0.26u ng=8  m=1      $ 0.4 mA: above the cascode's current at fast
xsn   xtn  nbs   vss  vss sg13_lv_nmos w=16u  l=0.26u ng=8  m=1
xsd   nbs  nbs   vss  vss sg13_lv_nmos w=0.8u l=0.26u ng=1  m=1
xsb   nbs  pb    vdd  vdd sg13_lv_pmos w=4u   l=1u    ng=2  m=1
* vcas = V_R + Vgs of a denser copy of the cascode: xtp/xtn land near 0.46 V at tt
xvc   vcas pb    vdd  vdd sg13_lv_pmos w=4u   l=1u    ng=2  m=1
xvd   vcas vcas  vr   vss sg13_lv_nmos w=2u   l=0.13u ng=1  m=1
xvr   vr   vss   vss rppd w=0.5u l=72u                               $ 37 kohm; xvc near triode, 11-17 uA

* ---- fixed output sources ----------------------------------------------------------
* I_main + I_tap/2 + I_cascode - I_RL: sized for a cascode current of 100 uA or more at
* slow with the tap at code 63
xfp   outp vpf   vdd  vdd sg13_lv_pmos w=25u  l=0.2u  ng=5  m=1      $ 0.48 mA at tt
xfn   outn vpf   vdd  vdd sg13_lv_pmos w=25u  l=0.2u  ng=5  m=1
xfd   vpf  vpf   vdd  vdd sg13_lv_pmos w=1u   l=0.2u  ng=1  m=1
xfb   vpf  nbt   vss  vss sg13_lv_nmos w=4u   l=0.5u  ng=1  m=1

* ---- CM loop: sources at the crosstalk nodes, sense, reference, amplifier ------------
* xmpp/xmpn supply the xt_gm pairs and the sinks less the cascode current: 0.1-0.8 mA a
* side over corners and codes, with 0.65 V or more across them.
xmpp  xtp  vcmfb vdd  vdd sg13_lv_pmos w=16u  l=0.2u  ng=8  m=1
xmpn  xtn  vcmfb vdd  vdd sg13_lv_pmos w=16u  l=0.2u  ng=8  m=1
xrsp  outp vcm   vss rppd w=0.5u l=40u                               $ 20.9 kohm sense
xrsn  outn vcm   vss rppd w=0.5u l=40u
xrsd  vcm  vss   vss rppd w=0.5u l=24.3u                             $ vcm = 0.549 x output CM
* Reference for the sensed CM (0.549 x 0.75 V = 0.412 V): rppd from vdd into rppd and
* an NMOS diode, then a high-ohm divider. The diode's Vgs rises at ss as vdd falls at
* slow, so the reference holds within 3 mV over the four corners.
xrr1  vdd  vrg   vss rppd w=1u l=53.7u                               $ 14 kohm
xrr2  vrg  vr2   vss rppd w=1u l=17.2u                               $ 4.5 kohm
xmr   vr2  vr2   vss  vss sg13_lv_nmos w=2u   l=1u    ng=1  m=1
xrra  vrg  vrs   vss rppd w=0.5u l=76u                               $ 39.6 kohm
xrrb  vrs  vss   vss rppd w=0.5u l=118.8u                            $ 61.8 kohm
* Two stages: a PMOS pair with an NMOS mirror, then a replica of the mirror devices
* (no systematic offset) into the sources' PMOS diode. A high CM lowers x and cuts the
* sources' current, so the cascodes take more current out of the outputs.
xo1   x    vcm   ot   vdd sg13_lv_pmos w=16u  l=2u    ng=4  m=1      $ weak inversion, 10 uA each
xo2   oa   vrs   ot   vdd sg13_lv_pmos w=16u  l=2u    ng=4  m=1
xo3   oa   oa    vss  vss sg13_lv_nmos w=4u   l=2u    ng=1  m=1
xo4   x    oa    vss  vss sg13_lv_nmos w=4u   l=2u    ng=1  m=1
xot   ot   pb    vdd  vdd sg13_lv_pmos w=4u   l=1u    ng=2  m=1      $ tail, 20 uA
xpb   pb   pb    vdd  vdd sg13_lv_pmos w=4u   l=1u    ng=2  m=1
xnb   pb   ibn   vss  vss sg13_lv_nmos w=2u   l=0.5u  ng=1  m=1      $ 1 x ibn
xcs   vcmfb x    vss  vss sg13_lv_nmos w=4u   l=2u    ng=1  m=1
xpd   vcmfb vcmfb vdd vdd sg13_lv_pmos w=0.67u l=0.2u ng=1  m=1      $ 1:24 to xmpp/xmpn
xcc   x    vss   cap_cmim w=30u l=30u                                $ 1.35 pF, the loop's dominant pole
.ends summer
