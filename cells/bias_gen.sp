* bias_gen: R-referenced bias current for the lane's NMOS tails.
* Ports: ibn vdd vss (architecture order).
* ibn is the gate (and drain) of the reference diode, sg13_lv_nmos W=2u L=0.5u,
* carrying IREF = 20 uA at tt (doc/interfaces.md); tails mirror it at L=0.5u.
* Core: M1's Vgs is held across R (I = Vgs1/R, 10 uA).  M1 (1/1 um) runs at
* 10 uA/um, near its zero-temperature-coefficient point, where Vgs moves only
* with process; rppd moves the same way over the locked corners (ss with wcs,
* ff with bcs), so Vgs/R stays within a few per cent.
* Loop: g1 up -> M1 pulls n1 down -> M2 sinks less -> mirror sources less into R
* -> g1 down (negative).  n1 is the dominant pole (xcc); g1 (R x ~40 fF) the second.
* Supply current: 3 x 10 uA core + 20 uA out + <1 uA start-up.
* Measured (bench bias, signoff sim): mirror copy 19.8 uA tt, 18.7 slow,
* 19.5 slow_cold, 20.9 fast; supply 45-48 uA; starts from a 100 ns vdd ramp
* within 0.47 us at every corner; no ringing after a 50 mV supply step.
.subckt bias_gen ibn vdd vss
* reference resistor: about 53 kohm, rppd w=1u (205 squares + heads)
xr1 g1 vss vss rppd w=1u l=206u
* M1 senses g1, at 10 uA (Vgs ~0.50 V tt, 0.45-0.56 V over corners); kept
* small (1 um2) so that the g1 pole stays well above the loop's unity gain
xm1 n1 g1 vss vss sg13_lv_nmos w=1u l=1u
* M2 sinks the mirror's reference current; n1 settles at its Vgs (~0.5 V),
* which also gives M1 its drain voltage
xm2 pb n1 vss vss sg13_lv_nmos w=1u l=1u
* PMOS mirror, 2/1 um units (10 uA, Vsg ~0.6 V), L=1u for output resistance;
* larger units (4/2) matched better but their gate load on pb made the loop ring
xmpb pb pb vdd vdd sg13_lv_pmos w=2u l=1u      $ diode, reference branch
xmpa g1 pb vdd vdd sg13_lv_pmos w=2u l=1u      $ feeds R: 10 uA
xmpc n1 pb vdd vdd sg13_lv_pmos w=2u l=1u      $ M1's load: 10 uA
xmpo ibn pb vdd vdd sg13_lv_pmos w=2u l=1u m=2 $ output: 2 x 10 uA into the ibn diode
* loop compensation: 2 pF (37 x 37 um) on n1 puts the unity gain (hand estimate
* gm1.gm2.R/C, ~40 MHz) below the g1 and pb poles (~80 MHz and above)
xcc n1 vss cap_cmim w=37u l=37u
* reference diode on ibn, as the interface fixes it
xmd ibn ibn vss vss sg13_lv_nmos w=2u l=0.5u
* start-up: with no current, g1 is low, msu's weak pull-up holds s high and
* ms1 pulls the mirror gate pb down; the kick lasts until g1 (= I x R) nears
* its working level, where msd pulls s low and ms1 lets go
xmsu s vss vdd vdd sg13_lv_pmos w=0.15u l=10u  $ weak pull-up, under 1 uA
xmsd s g1 vss vss sg13_lv_nmos w=1u l=0.5u     $ on above g1 ~0.35 V, overpowers msu
xms1 pb s vss vss sg13_lv_nmos w=1u l=0.5u     $ kick: pulls pb low while s is high
* ibn decoupling: 1 pF (26 x 26 um) with the diode's ~0.2 mS puts a 30 MHz pole
* on ibn, so tail drains' switching kicks back little into the shared bias
xcd ibn vss cap_cmim w=26u l=26u
* wire load, removed when drawn: ibn route along the lane's analog tails
cw ibn vss 50f
.ends bias_gen
