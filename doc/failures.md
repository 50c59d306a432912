# Design failures

Each failure met while building dubxcan: what failed, its cause, its fix. Newest last.

## Channels
- **Short channel missed its loss and crosstalk targets on the first fit.** With the direct
  next-but-one capacitance fixed at 5 % of the adjacent one, `chan_short` gave |S21|
  -1.92 dB and fext1 0.089 (targets -2.0 dB, 0.10). Cause: the direct term alone pushed the
  next-but-one ratio above fext1 squared, and the coupling-profile parameter sat at its
  bound. Fix: `channel/fit.py` fits the direct next-but-one share within 0-10 % of adjacent
  (design review R9) with a phase target, and the profile may use its whole range.
- **The long channel has far less ISI than the architecture's budget assumed.** The budget
  takes the main cursor as about 0.55 of DC with a first post-cursor of 0.2 of it; the
  fitted line gives 0.93 and 0.07 (without pads). Cause: the targets themselves: about
  0.4 Vpp at the receiver pad needs about 50 ohm of DC resistance, which already costs
  3.5 dB at DC, leaving 3.5 dB of loss against DC at 800 MHz. Moving the skin onset down
  to 0.1 GHz gave 0.90 and 0.085 and broke the fit. Fix: none needed in the line (its
  targets are met); the DFE tap's range is sized from the transistor lane's measured
  post-cursor, not from the budget's figure.

## Driver, termination, bias
- **bias_gen crept up over 1.7 us at slow.** Its first start-up circuit sensed `ibn` and let
  go at about 1 uA. Cause: it released too early. Fix: it senses the node that holds I x R;
  start-up is now under 0.47 us at every corner.
- **bias_gen oscillated (23-28 uA peak-to-peak at slow_cold and fast)** after its mirror
  and core devices were enlarged for matching (4/2 um and 2/2 um). Cause: the extra gate
  load moved two poles below the loop's crossover. Fix: back to 2/1 and 1/1 um; a 50 mV
  supply step now shows no ringing.
- **tx_drv rise and fall delays differed by 10-15 ps** with a p/n ratio of 2 in the
  pre-driver. Cause: the falling path crossed two slow PMOS transitions. Fix: ratios 3, 3
  and 2.5 in the three pre-driver stages; skew under 2.5 ps at every corner.
- **Driver and termination need 7.6 pJ/bit against the architecture's 6.5 pJ/bit line.**
  Cause: the topology itself: a 50 ohm source into a 2 x 100 ohm split termination draws
  9 mA from 1.2 V in either pad state (6.75 pJ/bit) before any switching. Not fixed in the
  first cut; the 30 pJ/bit row keeps room (the lane bench measures the whole).

## CTLE and crosstalk shaper
- **A transmission gate at mid-rail in the pad path lost 1.8 dB at 800 MHz** (about 2 kohm).
  Fix: the level shift's DC path through small gates with their PMOS wells tied to the
  signal, and a separate HF path switched by a PMOS at the gate's 0.9 V.
- **The boost codes had no effect:** the middle nodes of the switched boost capacitors
  floated to about 1.1 V through gate leakage. Fix: weak pull-downs on those nodes.
- **Peaking of only -2 to +3 dB with a 140-200 um input pair.** Cause: output capacitance
  capped the 800 MHz gain. Fix: a 60 um pair and larger boost capacitors.
- **A cross-coupled negative-conductance load** raised the DC gain but lowered the output
  pole. Removed.
- **A passive RC high-pass in xt_shape added about 70 ps of delay** at 0.23 of the ctle's
  size (a passive high-pass gains only about omega times its own delay). Fix: an active
  stage whose only degeneration is a cap_cmim (the zero at DC).
- **xt_shape's second-stage tails carried 860 uA instead of 300 uA** (L = 0.5 um mirrored
  from a 0.26 um reference); their low output resistance moved the zero off DC. Fix: a
  separate L = 1 um reference.
- **The CTLE's common-mode loop had a 27 mV offset at slow.** Fix: an L = 1 um mirror and a
  larger helper device.
- **Level shift too narrow at the short channel's swing (pad 0.27 vdd from vmid), slow_cold:**
  the ctle's tail went to -26 mV and the PMOS source to -24 mV. Fix: most of the lift from a
  resistor to vdd (R3), 200 um tails.
- **vmid pulled 22-28 mV high (tt, fast)** by the level shifts' DC input currents into the
  12 kohm divider. Fix in the ctle: a copy of the PMOS current and R4 cancel it (within about
  0.5 uA).
- **ctle peaking capped at 5.9 dB at fast** by output capacitance and level-shift droop.
  Fix: a 40 um pair, C1 315 fF, and a capacitor switched in for codes 6-7: 8.3-9.0 dB.
- **Open: the ctle's PMOS level-shift source loses compliance at the pad's high level**
  (-31 to -102 mV); no row judges it; about 0.18 V of the lift is at stake.
- **xt_shape's second-stage zero (design review N1): three redesigns, none kept.** Moving the
  zero from about 200 MHz to about 10 MHz exposed the second stage's own delay (its pole and
  its load on stage 1: 90-130 ps); the first cut matched the ctle's delay only because its
  misplaced zero gave about -76 ps.
  1. Cascoded tails (L 0.5/0.26 um) and a DC-coupled output with its own CM loop: the
     cascode fell into triode, zero near 70 MHz, +67 ps at tt; no operating point at slow_cold.
  2. A 96 um second pair on 1 um tails: +146 ps, 60 % shape error.
  3. Stage 1 as the ctle's at 0.7 scale with its level shift, a 32 um second pair on 2 um
     tails under 0.5 um cascodes, the output AC-coupled through rhigh: shape error
     39 / 55 / 60 / 34 %, delay +96 / +120 / +132 / +85 ps (tt / slow / slow_cold / fast),
     residual crosstalk 24.3 % at tt and 53.2 % at slow_cold (ctle_ac and xtalk benches).
  The first cut stays (residual 22.4 % at tt in the xtalk bench on the trained weight). The
  likely ways out: more second-stage current than the 2.2 pJ/bit line allows, or a zero near
  3 GHz (an active-inductor load). Rows xt_shape_err, xt_shape_delay, xtalk_residual and
  r2_headroom at slow_cold (xt_shape's stage 1 at the short channel's swing) stay open.

- **The xtalk bench measured the victim's own settling** (design review D3): tx_mux2's
  latches had no initial state, so the victim's pad started high and fell at about
  2.5 ns, and its settling entered the window. Fix: the latches start holding the
  victim's first bits; the residual at the trained weight fell from 53.1 / 62.4 / 58.3 /
  52.6 % (run V) to 42.1 / 56.4 / 48.4 / 38.4 % (tt / slow / slow_cold / fast, bench xtalk
  at the four corners). Still open.

- **xt_shape's zero left DC and its target was a pure derivative** (design review D1, D2).
  The stage-2 tails had 6.4 kohm of output resistance, and the shape was judged against jf
  times the ctle while the measured coupling has a pole near 1 GHz. Fix, the shaper redrawn:
  stage 1 is the ctle's devices at the ctle's sizes, and a series cap_cmim (135 fF) feeds
  the source of a common-gate NMOS with cascoded 250 uA tails, a 2 kohm load and its own
  CM loop, so the zero is at DC whatever the tails do (0.3 degrees from a derivative at
  20 MHz). The pole is the cap against stage 1's 1 kohm load and the common gate's 1/gm.
  ctle_ac now compares with the long channel's coupling (rx pad over rx pad, drivers,
  pads and terminations as the lane has them) times the ctle. Schematic, tt / slow /
  slow_cold / fast: shape error 9.40 / 14.50 / 12.77 / 5.19 %, delay +22.0 / +36.8 /
  +29.7 / +9.7 ps, tails 124.5 / 79.3 / 118.0 / 129.2 kohm, r2_headroom met (9.8 mV at
  slow_cold, was -25). Open at slow and slow_cold. Other tries, same benches:
  1. A pair degenerated by a cap_cmim, as before, with cascoded tails: no room at
     slow_cold (0.2 V with the pad low). Not kept.
  2. Tails with a 1.5 x 240 um bottom device: 162 / 116 / 165 / 168 kohm, but the shape
     error rose to 10.9 / 15.4 / 15.3 / 6.8 %. Not kept.
  3. A small feedback amplifier on each common-gate source (+0.4 mA): 7.0 / 13.3 % at tt /
     slow, 3.8 % at fast, but the tails left saturation at slow (44 kohm), and the source
     rang with the cap (64 ps of group delay). Not kept.
  Cause of the slow miss: an ideal stage 2 (the cap into a virtual ground, one pole)
  needs about 200 fF and at most 60 ps of lag after it; at the gain that xt_gm's range
  asks, into its 50 fF, the common gate's 1/gm and the output node give about 100 ps.
- **The cascoded tails' bias at slow sat 60 mV from vdd**, which capped their output
  resistance at 79 kohm (single 1 um tails had 4-8 kohm at 125 C). Open at slow.
- **The shaper's output CM read 0.741 V at slow** with a 3 kohm load (its helpers out of
  range). Fix: 2 kohm, 0.794 V.
- **A series resistor at the summers' main inputs, to match the canceller's lag**
  (schematic front end, tt, weights 16-24 on the xtalk bench's deck): 1 kohm gave a best
  residual of 27.6 % against 30.3 % without, 2 kohm 33.2 %, and both took 10-20 % off the
  main signal. Not kept.

### The canceller rebuilt around its latency (not kept)
Design review E1 put the whole residual in the crosstalk path's lag. A rebuild took out
the common-gate stage, the summer's cascodes and the weight idacs: xt_shape the ctle itself
with its own 160 kohm, 400 fF vmid branch and a 45 fF dummy load; xt_gm a pair degenerated
only by a cap_cmim between its split sources, in six binary slices (0.15 um of pair, 1.5/2 um
of tail and a cap in proportion a unit) on the summer's outputs, its gates AC-coupled
(250 fF) and biased by a pair replica, its gm held to 1/R of rppd by a beta multiplier, an
off slice's sources held at vdd and its current steered to a dummy device on the same
output; the summer at R_L 0.8 kohm, R_deg 0.35 kohm and 1.04 mA. On the schematic cells
(signoff sim at the four corners) it met the summer's rows (tau_out 75.6-85.0 ps, main
step 152.7 mV at slow, main gain within 0.5 % over the code), the pole spread (under 2 %
from code 16 to 63), the leak (0.36-0.66 % beyond a one-pole high-pass) and the copies'
share on vmid (0.067-0.093 %); the transistor lane on the schematic front end carried
PRBS7 error-free at slow and slow_cold with 475 / 594 mV of eye. The residual on the
schematic front end was 25.3 % at tt at the trained code 39 (17.7 % at the best code run,
45) and 29.4 % at slow_cold (24.6 % at 48), and the crosstalk path lagged a one-pole
high-pass at xt_gm's own pole times the main path by 25-37 ps. Failures on the way:
- **The tails' leak was 3.5-4.3 %** with single tails at 0.35-0.38 V (the kit's devices
  give 3-7 V of Early voltage there even at L = 8 um, and a cascode has no room under the
  summer's 0.75 V). Fix: the bias resistor of the AC-coupled gates put on the zero that the
  tails' conductance makes with the source cap, so that the coupling's pole cancels it.
- **The pole moved from 0.71 to 1.06 GHz over the corners** with tails mirrored from ibn.
  Fix: the beta multiplier, after which it follows R x C (1.01-1.55 GHz).
- **Slices that were off passed 2.7 % of full scale** through their channels with floating
  sources. Fix: their sources held at vdd (0.1-0.8 %).
- **tau_out rose from 75 to 126 ps** with two xt_gm on each output (17-21 fF each). Fix:
  narrower slices in wide fingers, R_L and the summer's current set again.
- **The copy led the ctle by 15-20 ps** with a 10 fF dummy once the ctle carried the
  summers' real pairs; a cap dummy does not follow their Miller load over the corners
  (45 fF: -4.4 to +3.3 ps). The ctle's top boost code then reached only 7.998 dB at fast.
- **On the drawn block the weight's bits did not add up**: at 400 MHz the bits' gains
  read 0.42 / 0.66 / 1.21 / 2.40 / 4.18 / 5.87 (x1e-3, tt) with 43 degrees between the
  smallest and the largest, so the weight was not monotonic and the lane, model and xtalk
  benches stopped (local run of `.ci/run`, 2026-12-23). The likely cause, not yet checked on the extraction: the slices'
  source wiring, coupled side by side and to ground, outweighs the small slices' 2-5 fF
  caps. The rebuild was left out of the front end; the slices need their caps at the
  pairs and their two source nodes apart before it can be drawn again.

## Summer, DACs
- **idac LSB spread 1.36-2.82 uA over corners** with 0.2 um wide units mirrored straight from
  ibn (narrow-width threshold). Fix: units of one geometry with a local diode.
- **A 31 -> 32 code step pulled the summer's common mode down 0.34 V for several ns** with
  ten-device series units and a top switch. Cause: slow stack turn-on and charge dumped from
  iout. Fix: single-device units, switched at each unit's foot.
- **idac LSB moved 33 % between 0.3 and 0.65 V at iout** with 2/0.5 um units, and 8/2 um
  units gave 0.41 LSB DNL under mismatch. Fix: 4/4 um units (at the cost of a larger carry
  glitch, about 120 mV on the summer's common mode, settling in 20-37 ns).
- **The summer's CMFB ran out of swing at slow** (CM 0.695 V at full codes) with a
  single-stage amplifier on the PMOS loads. Fix: a two-stage amplifier whose second stage is
  a replica sink into a diode that references the loads.
- **With an NMOS-input first stage, the CMFB's output floor was too high at fast** (CM
  0.86 V). Fix: a PMOS input pair at 0.55 of the CM, with longer devices.
- **A resistor-ratio CM reference moved +-37 mV over supply.** Fix: a diode-compensated
  reference, within 3 mV.
- **The summer's tails sat in triode at slow_cold** at ibn's current density (gain 2.1
  against 1.7 elsewhere, 7.9 % compression at +-0.25 V). Fix: a local tail bias at half the
  density and a lower degeneration resistor.
- **The PMOS loads' output resistance (795 ohm at L = 0.13 um) loaded the 1 kohm load
  resistor.** Fix: L = 0.2 um and 1.15 kohm.
- **The weight reached only 0.42 of the main gain at full code** with one tap-sized LSB,
  against about 0.71 needed (xt_shape gives about 0.28 of the ctle). Fix: the weight DACs
  take four units a code (`k=4`).
- **dfe_loop at tt found no odd clock edge before the decision** once the slicer was clocked
  from clk_buf: the clock started low, so the odd slicer was evaluating at t = 0. Fix: the
  bench starts the clock high and looks for q's edges only after the pattern bit, launched
  on ck's rising edge by a two-flop pattern (the clock's delay at code 0 is 1.0 ns at fast
  and 2.0 ns at slow).
- **A pass-gate swap of the decision ahead of the tap pair** (the sign of design review N3)
  gave 542 ps of DFE loop at slow_cold against 520 ps. Fix: two crossed pairs whose tails
  the static sign selects through a 4 um switch: 5 ps more than the one-sign tap.

- **The summer's main gain fell 35-43 % from weight code 0 to 63** (design review D4; a
  +-0.1 V step, schematic, 179 to 116 mV at tt). Cause: at code 63 each output carried
  530 uA more, which brought the xt_gm pairs' drain conductance (376 uS a side) and the
  CM sources' extra conductance (+217 uS, 0.39 V of room) in parallel with R_L: 919 to
  594 ohm. Tries, tt unless named: cascodes on the xt_gm pairs alone, gates at vdd, -19.5 %
  and 85 ps at code 0; with longer or wider CM sources -12 to -14 % (-25 % at slow) and
  102-117 ps; fixed PMOS sources with a CM-controlled dump, -0.7 % but a gain of 1.34 and
  80-115 ps. Fix: the xt_gm pairs drain into the summer's own nodes xtp and xtn, from
  which cascodes carry a current that the CM loop holds at every code into the outputs,
  fixed PMOS sources feed the outputs, and R_L is 1.3 kohm. Row summer_gain_vs_weight:
  2.8 / 1.8 / 1.5 / 3.0 % (tt / slow / slow_cold / fast, bench summer). The weight path now
  lags the main path by 26 / 32 / 29 / 22 ps at code 32 (was 10-13), the summers draw
  2.1-3.3 mA at tt (was 1.2-2.4) and compress 5.7-8.6 % at +-0.25 V (was 2.9-5.9 %).

- **The weight's range came out three times the long channel's coupling** once the shaper
  gained (0.36 of the ctle at 800 MHz, was 0.28) and the summer's branches stopped loading
  its outputs (weight at code 63 1.99 V/V at tt, was 1.67): weight_range 3.01 / 3.03 /
  3.20 / 3.17 (run X, model bench). The long channel trained to codes 7-10 and the short
  channel's lanes to 0-1, where they sat at the rail and flagged: row r4_start_phases 0 and
  r5_skewed_training 1 of 8 lanes at fast, 7 at slow. Fix: the weight DACs at two units a
  code (k = 2): weight_range 2.41 at slow and 1.90 at fast, r4 and r5 8 of 8 at both
  (model bench at slow and fast), summer rows met at every corner (bench summer).

## Slicer and threshold DAC
- **The slicer lost every decision at +-10 mV on one side (hysteresis)** with the latch's
  output devices at the top of the NMOS stacks: the loser's load changed with the latch's
  state. Fix: those devices at the bottom of the stacks.
- **t_cq 420 ps at slow with a plain NAND SR latch** (one q edge needs two gates). Fix: the
  symmetric form, 278-284 ps at slow; still over the 250 ps budget (open, in
  signoff/pending).
- **thr_dac currents came out about 2x too high:** the first reference amplifier (NMOS pair
  at 0.9 V) saturated, since the long sinks need only 0.15-0.30 V of gate bias. Fix: a
  PMOS-input amplifier at 0.25 vdd.
- **thr_dac offset of -0.7 mV at code 0:** equal switches left the MSB sinks at a lower drain
  voltage. Fix: switch size scaled with bit weight; code-0 offset now under 1 uV.
- **The slicer bench's hold flag read 1 when its measure had failed** (`par()` inside a
  control-block measure). Fix: the measure runs on a `let` vector.

- **The slicers kicked the summer's output by 32.1 mV** from the clock's edge to 20 ps after
  the sampling instant (bench kick at tt, an error slicer 415 mV past its level; 56 mV from
  -20 to +40 ps), against 10 mV (design review D5). Cause: the drain nodes xp and xn part
  by up to 0.3 V within 20 ps of the edge, and the input pair's Cgd couples that onto the
  summer's 1.3 kohm outputs. Tries, schematic: dummy NMOS neutralisers from each input to
  the opposite drain node, 6/0.13 um, gave 10.1 / 7.6 / 9.5 / 12.6 mV (tt / slow /
  slow_cold / fast; 5 and 8 um: 13.7 and 10.8 mV at fast), but each slicer's load on the
  summer rose from 8.3 to 15.6 fF a side, which the summer's time constant (90 ps, already
  missed on the drawn block) cannot carry; MIM capacitors in their place, 3-9 fF, 8.0-14.6
  mV with t_cq 266 ps at slow_cold; smaller input pairs with neutralisers, 9.3-10.8 mV at
  fast with t_cq 288-301 ps; a clocked PMOS input switch, t_cq 355 ps and the hold check
  lost; capacitors from a buffered clock 13.0 mV; neutralising from inverters 23-46 mV; no
  precharge of xp and xn 14.2 mV. None kept; row slicer_kick open.
- **The error slicers' wrong decisions are not the kick on the summer** (design review D13).
  A bisection deck of one half at slow_cold, the error slicer at level code 83 (about
  200-205 mV), finds its decision flipping at 164.5 mV with the data slicer clocked and
  259.1 mV with it held; with the neutralisers 163.5 and 275.3 mV. The offsets did not move
  when the kick was cut. Suspects left: the error slicer's own kick onto its threshold
  nodes (20 kohm with 200 fF, about 4 ns, building up over cycles), and the read of the
  error bit 350 ps after the edge near threshold. Row err_slicer_misses open.

## TX mux, divider, deserialiser
- **tx_mux2's delay depended on the data by 11 ps** (the forwarded clock's duty error
  14-20 ps; the edge 112 ps at slow) with the clock transistors next to the output node:
  charge on the stack node was shared onto it. Fix: data transistors next to the node,
  clock transistors at the rails, p:n 2.5, a 2.5/6 um output inverter; now skew <= 0.5 ps,
  duty error <= 4.3 ps.
- **clk_div could reset some counter bits and not others** on an asynchronous release of
  `rst` (found by reading the netlist, not in simulation). Fix: one retiming flop on `rst`.
- **The deserialiser bench checked one word only:** a loop count read before it was set.
  Fix: a fixed loop count with a test inside; all corners rerun, 50 bits a run.

## Clock path
- **The delay line's edges were too slow:** the first cut put 8 switched units on each of 16
  inverters; at slow, code 112, a 625 ps high pulse shrank to 190 ps through the line (the
  first-edge bench did not show it). Fix: 32 inverters with at most 4 units each; the delay
  bench measures the second edge and checks ck's high time at codes 0 and 127.
- **The delay line was not monotonic:** 15-unit segments stepped +6 / -2 ps alternately at
  segment boundaries at slow, and the first segment was cheaper than the others. Fix:
  16-unit segments and 4 always-on units at the line's input node.
- **clk_rx's duty error was 30 ps at tt** with one mirror converter; complementary
  converters with cross-coupled inverters gave 14 ps at tt and 19 ps at slow. Fix: a second
  resistor-loaded pair and 5 kohm loads: at most 3.6 ps at every corner.
- **clk_buf: ck's high time shrank 6-10 ps and ckb lagged 5-7 ps.** Fix: first inverter
  0.9/1.35 um and the transmission gate's PMOS 1.5 um; skew at most 2 ps.
- **No operating point at slow_cold** with the clock path in a bench: the switched-off
  delay-line units float at DC and clk_rx's DC balance point is a saddle. Fix in the
  benches: `rshunt=1e12` and an initial state for clk_rx's output latch.
- **The forwarded clock at the slicers drifted by tens of ps over the first 20 ns** of a
  lane simulation: clk_rx's self-referenced input was AC-coupled with a 20 ns time constant
  (40 kohm, 0.49 pF), and its operating point starts with the pad at one level. Fix: 4 kohm,
  so the corner is 80 MHz and the receiver settles within a few ns of the clock starting; the
  constant 6-degree lead at 800 MHz costs nothing on a single tone.
- **r2_clk's +-0.2 V steps under-tested the short channel,** whose clock pad swings
  +-254 to +-286 mV about its mean. Fix: the bench runs the real clock lane of both channels.
- **clk_rx's tail left saturation at the pad's low level** (design review R2): the bias point
  less the pair's Vgs lay below the tail's Vdsat. Fix: bias point 0.8 vdd, a 12 um pair,
  stage 1's tail at half density from its own reference, stage 1's load 2.75 kohm.
- **Every clk_rx tail at half density** passed R2 but gave 10.5 ps of duty error on the short
  lane at slow_cold (slow shared source nodes). Fix: only stage 1's tail.
- **A 2:1 capacitive attenuator at clk_rx's input** cut the short-lane duty error to 3.8 ps
  but widened its mismatch spread (sigma 68 ps against 19, 12 samples at tt). Not kept.
- **duty read at 7 ns while dly_line's high time still drifted 5 ps** (slow_cold). Fix: the
  read window at 13 ns; the settled line distortion is 5.9 ps against its 5 ps share.
- **Open: clk_rx's own duty error on the short channel's clock,** three tries 10.5, 10.4 and
  9.3 ps at slow_cold against 8 ps: on a falling pad edge stage 1's source node falls only as
  fast as the tail discharges it. A complementary input stage or a duty-cycle corrector is
  the likely fix. Under mismatch the duty error spreads by sigma 16.9 ps at tt (12 samples);
  no row judges that yet.
- **Stepping the binary delay code through a segment boundary (15-16, 31-32) with the clock
  running moves one ck edge by up to 181 ps at tt and 267 ps at slow_cold for one cycle**
  (bench dlystep): the thermometer decode of c6..c4 and the binary group switch together. No
  runt pulse (shortest high or low time 426 ps at slow_cold) and no divider slip; the
  checker is blanked after each step (design review R4). Not mended.

## Logic
- **Levels swung +-4 codes in a limit cycle:** updates outran the code transfer into the
  lane's ck200 domain. Fix: LMS samples only while the codes are settled, and three step
  sizes.
- **Centring found no whole eye:** a 1.5 UI delay line can show only one closure. Fix: the
  code goes half a UI from the one closure (register UI_CODES).
- **A false overrange flag:** a step-3 flag leaked into step 5 for one cycle. Fix: gated.
- **The ck200-domain flops never reset in Verilator** through a flop-made reset. Fix: the
  asynchronous rst_n with synchronous release.
- **Yosys rejected a combined asynchronous-reset condition.** Rewritten.
- **Coupling at 2x the weight's range set no overrange flag** (model, measured tt): no phase
  locked at the start weight, step 2 timed out and the flag could only come from the final
  pass. Fix: a lane that does not lock at the start weight scans again at the weight's rail,
  and a step-2 time-out there on a live lane sets overrange (design review R7).
- **The first live-lane test missed an edge lane:** at the rail, subtracting the neighbours'
  pads removes part of the lane's own signal (peak about 210 mV against a 300 mV level).
  Fix: half the start level for the rail scan.
- **Toggling decisions alone cannot tell a dead lane:** calibration trims each slicer to
  50 % ones on noise. Fix: the error slicer must fire as well.

- **The logic's first flow was far too large** (flow/, flat, 2026-12-21): Yosys and ABC made
  164,031 cells on ihp-sg13g2 (9,624 flip-flops, 86,765 buffers from ABC's speed script;
  1.78 mm2 of cells), and the floorplan's repair ran on into minutes with a 1.4 ns setup miss
  before placement; stopped. Its SDC first used `set_max_delay -datapath_only`, which
  OpenSTA does not know (STA-0563): the crossings now have a plain max delay and no hold
  check. Fix: the lane hardened once (the entries below).

- **The logic was 69,600 cells for eight lanes** (design review D8; Yosys with read_slang,
  hierarchical, mapped to the typical Liberty): 8,362 a lane, of which the sequencer
  (dxc_lane_train) 3,486 and the four sign-sign codes 2,979. Fix, in four steps each run
  through the logic bench: the 256-update overrange counters and the 16-update push
  history out of each code (overrange as design review R7 words it: a code at its rail,
  its pushes outnumbering its other updates by a 4-bit count, when the final pass times
  out), 8,362 to 7,715 a lane; the time-outs as down-counters loaded at each step's entry
  and the level midpoint as a serial multiply (no 9x8 multiplier and no 20-bit compare
  behind a 5:1 mux in a cycle), 7,406; the codes' windows counted relative to their
  start in 4 bits, 7,077; one update engine that visits the lane's codes in use in turn
  (dxc_ss_codes), 6,614. Whole logic 55,634 cells and 8,696 flip-flops against the
  35,000 aimed at: not met. What stands in the way: the sequencer's centring (about 850
  cells, nine 7-bit search registers), its calibration counters (about 280), the
  checker's 32-bit error and bit counters, the 8-word FIFO and the code transfer's shadow
  copy (kept: the level midpoint and the level phase change while a transfer is out, so
  without it the ck200 side could load a half-changed trim). Cost in training time on
  the model (tt / slow / slow_cold / fast, long channel): 64.6 / 68.0 / 72.3 / 57.6 us
  against 50.6 / 47.4 / 73.0 / 51.5 in run R, with the provisional centre below; the
  engine's visits add up to two words a code update.
- **Tried and not kept: an engine that knew at once which code was ready** (two 11-bit
  counters of signs to go a code): training as fast as four engines, but 2,043 cells
  against 1,508 for the visiting engine and 2,006 for four separate ones.
- **The trained instant sat 0.1 UI early in the eye** (design review D14; model bench,
  long channel, tt: the 1e-12 eye's middle 0.092-0.104 UI after the instant on every
  lane). Cause: tap and weight trained at the lock phase, an eye edge, moved far in the
  final pass after centring. Tried first: centring again after the final pass when tap
  or weight moved by more than 4 codes: 0.032 UI at tt but training 95 us (long) and
  85 us (short) at tt. Fix: a provisional centre at the start codes right after lock, then
  LMS there, centring and the final pass: 0.020 / 0.012 / 0.024 / 0.012 UI (row
  d14_instant_offset, at most 0.05). A lane that locked only at the weight's rail keeps
  the old order: with the provisional centre the logic bench's far-overrange edge lane
  ended with its weight at 59 and no OVR.
- **overrange_flag fell at slow_cold** (model bench at four corners on the lean logic):
  at 0.9x of the weight's range lanes end at weight 63 and time out in the final pass,
  so the row reads 0 at slow and now slow_cold (met at tt and fast). The same happened
  with the provisional centre taken out again, so the cause is the changed update timing
  of the lean logic at a coupling whose best weight lies near the rail: the model scales
  the victim's own gain loss with the coupling (design review D4), which puts the 0.9x
  case within a few codes of code 63 at the slow corners. Not mended here; on the open
  list.

- **The whole logic flat did not route in CI's time** (flow bench, eight lanes flat, the
  wire-load-free synthesis, 2026-12-22): 65,505 cells placed; detailed routing's first two
  passes took 45 and 39 CPU minutes at eight threads and left 27,116 and then 10,545
  violations, mostly Metal2 shorts and spacing (two lanes alone: 4,421 and 1,073); stopped.
  Fix: the lane hardened once (flow/lane.mk: 552 um square, its register pins on one edge and
  its analog pins on the other, its supply on TopMetal1 stripes) and placed eight times
  (flow/place_lanes.tcl); the neighbour flags became pins (has_l, has_r) in place of
  parameters, and the lane's seven read words one window chosen by rd_sel (32 wires a lane
  to the registers, not 224). The lane routes in about 6 minutes, the whole logic in about 7.
- **The lanes' black boxes carried their constants as parameters:** yosys-slang kept
  dxc_lane's localparams CW and RST_COD on the blackboxed lanes and the whole logic's
  synthesis stopped ("does not have a parameter named 'RST_COD'"). Fix: both constants in
  dubxcan_pkg (COD_W, COD_RST).
- **Both of the lane's timing models were one library:** write_timing_model names each
  dxc_lane, and OpenSTA warned that the fast one already existed (STA-1140). Fix: copies
  named after their corner (flow/config.mk).
- **A read and a lane write missed setup by 0.6 to 1.7 ns across the lanes:** the lane's
  read window took paddr from the pin (the lane alone: rd_word -0.585 ns at slow), the
  write strobes were decoded from APB's pins in the same cycle and ran 2 mm to the farthest
  lane (-1.66 ns at placement), and a read crossed paddr's pin, a lane and the registers'
  multiplexer in one period (prdata -0.220 ns routed). Fix: the strobes and their data
  registered in dxc_regs (a lane write lands a cycle after its access), the read window's
  address held from the setup phase (APB keeps paddr through the access), and the lane's
  register pins budgeted 3 ns in and 4 ns out (flow/dxc_lane.sdc). The logic bench passes.
- **The GDS the DRC saw had no metal fill, and no Activ:** ORFS's drc target merged
  6_final.gds again over the filled file, and with filler cells without decaps the Activ
  density fell under 35 %: every density rule of the deck failed (82 markers). The kit's
  own filler script ran 9.7 minutes on the whole logic and wrote the layout back unfilled.
  Fix: the platform's filler with its decaps, OpenROAD's fill of Metal1 and TopMetal1 in the
  lane, the Metal2-5 fill written to 6_filled.gds and checked by the project's own target
  (filled_drc) with the platform's deck.

- **At 1.1x the weight's range the lanes sat at code 62-63 without a flag** (model bench,
  extracted front end, logic of 954ac87, 2026-12-23 00:57 to 01:28): 0 of 8 lanes flagged
  at tt, 3 of 8 at slow and 6 of 8 at fast, and at tt only 5 of 8 at 1.3x; none at 0.9x.
  Cause: just beyond the range the weight cycles between codes 62 and 63, with about as
  many updates stepping off the rail as pushing into it (tt, 1.1x: 66 pushes in 123
  updates at the rail over the eight lanes), so the 4-bit count of pushes against all
  other updates stayed under 8. Also a window with fewer than 6 pushes counted as
  settled, so the final pass ended before its time-out, the only point where the flag was
  read. Fix (dxc_ss_codes): a 3-bit hit count a code, one up for each update toward a rail
  that ends at it and one down for each window of eight updates without one. A window
  is settled only without a hit and with the count left under 4, so a code that keeps
  coming back to its rail runs into TO5, where a count of 4 or more sets OVR. The bottom
  rail of the weight and of the levels gives no hits (the short channel's weight trains
  to 0 or 1 on seven lanes at fast). After the fix (same bench, 02:12 to 02:27) 1.1x flags 7 of 8 lanes at
  tt and every lane at slow and fast, 1.3x and 2x every lane, 0.9x none (weights up to 60
  at slow and fast). The nominal, short-channel, R4 and R5 runs train bit for bit as
  before, so every other row of the bench is unchanged. The logic bench's overrange_near
  case (synthetic link, weight at code 63 near coupling 1.38) trains 1.30 to 57-61 with no
  flag and flags 1.42 with OVR in 8 of 8 noise seeds, where the old rule flagged 1 of 16
  lane runs. A lane is 6,641 cells against 6,770 and 1,023 flip-flops against 1,039 (Yosys,
  read_slang with the hierarchy kept, typical Liberty). The flow bench on the fix
  (2026-12-23 03:41) gives 60,188 cells after synthesis (7,345 a lane), setup slack
  0.148 ns and hold slack 0.025 ns, neither path in the codes' engine. Not mended: edge lane 7 at tt, 1.1x,
  settles at 59-61 with three updates at the rail and no push over the whole pass, so its
  own gradient puts its best weight inside the range. The range is taken from the inner
  lanes' median weight, and a lane's best weight lies a few codes to either side of it
  (at fast, 0.9x, edge lane 0 rests at 60-61 with four updates at the rail). At 1.12x every
  lane flags at tt (model on the same parameters).

## Model and its measuring bench
- **The model's tap term had the opposite sign to the contract's tap_v** (the summer's step
  as the opposite decision goes 0 to 1, negative at sign 0). Fix: model/lane_rx.sv and the
  synthetic parameters follow the contract.
- **tx_mux2's latches came up holding a 1** and the front end drifted about 20 mV over 30 ns
  in the pulse run. Fix: initial conditions on the latches.
- **At a 20 ps step the short channel's summer output rang** (0.7 mV; the D = +-2 pulses
  11 % off): the line's 18.6 ps T line is shorter than the step. Fix: 10 ps on the short
  channel.
- **At a 20 ps step the clock path came out about 24 ps late** (the 34-stage delay line).
  Fix: the measuring bench's clock runs at 10 ps (within about 6 ps of 5 ps). The lane bench
  still ran at 20 ps: its clock stood 13-25 ps from the model's (design review R8 note); on
  a 25 ns cut of the lane at tt its ck came 16.7 ps after the same deck's at 5 ps, at 10 ps
  4.2 ps (the clock lane's clk alone 2.5 ps: the delay line's edges). Fix: the lane bench
  runs at 10 ps too (its CPU 1.32x at slow).
- **The model's eye at the even summer output stood 15-30 % above the transistor lane's on
  the extracted front end** (row model_agreement; 17.2 / 26.9 / 11.0 / 23.9 % in the CI of
  c2cfe63 against 20 %), met on the schematic front end. Attempt 1 (analysis): the lane's eye
  centre 35-103 ps before its sampling instant. Attempt 2: the four slicers themselves,
  held in precharge, in place of the measuring bench's 20 fF on the summer outputs: no
  change (pulse peak 546.8 against 545.7 mV at slow, its cursor at the same instant).
  Attempt 3: the lane bench at the measuring bench's 10 ps clock step (above): at slow the
  model's instant 12.9 ps from the lane's (was 24.7), model agreement 23.6 % (was 26.9), eye
  365 mV unchanged. Cause of the rest, read from the two eyes at tt (CI of c2cfe63): the
  transistor lane's eye has a notch at its own sampling instant (the mean of the ones falls
  from 193.9 to 186.7 mV between -20 and +20 ps while the model's rises from 212 to 220 mV):
  the kickback of the two slicers that fire on that summer output, which the model does not
  have; before the notch the lane's opening is 40-50 mV above the model's. Open on the
  list; a kickback term in the model, measured with clocked slicers on the summer outputs,
  is the next step.
- **Dropping the tap-code lines also dropped the tap sign's,** leaving it floating: a garbage
  tap sweep. Fix: the lines are named exactly.
- **The trim LSB depends on the summer's CM:** 1.53 mV at 0.750 V, 1.25-1.29 mV at the real
  0.764 V. Fix: the LSBs are measured at the summer's measured CM.
- **A planted slip in thr_dac's level diode broke the measuring bench's threshold search**
  (case lo or lv at the edge of its window at tt and fast): a crash, not a catch, so the
  fault is not kept.
- **Slips in the ctle's sizes did not move the model's short-channel eye past 60 mV:** the
  tail reference drawn 10x wide (tails cut by 10) left 139 mV, drawn as a 1:1 copy of the
  tail 235 mV, the degeneration resistor 10x long 439 mV (its h1 is taken by the DFE; model
  in short mode on that slip's own pulse runs at tt). Cause: the eye has that much room.
  Fix: the planted model-row fault is the input pair with its gates swapped (inverted data;
  tests/faults/ctle_pair_gates.patch): the model bench prints -489 mV at tt and -599 mV at
  slow_cold, while the ctle's own rows (gain magnitudes) do not see it.

- **R7 at slow, 0.9x of the weight's range: every lane flagged** once the model took the
  main path's gain change apart (design review D4). Cause: the range came from the weight
  trained at coupling 1 alone (3.17 at slow), while the weight's law in coupling has an
  offset (the trained phase and the far neighbours move with it). Fix: a second training
  at a coupling inside that estimate, and the range where the line through both reaches
  code 63 (2.695 at slow): 0.9x trains 51-58 with no flag, 1.1x, 1.3x and 2x flag every
  lane (model bench at the four corners on the tree before the summer's mend).

- **The planted ctle fault gave no figure in run Y:** with the pair's gates swapped the
  lanes train the weight to code 63 at coupling 1, and the overrange step stopped the model
  bench ("the range is not defined"), so short_channel_eye was never printed. Fix: a weight
  at a rail, or a second training that does not rise, is noted and leaves overrange_flag and
  weight_range without a figure (those rows fail), while the bench prints the rest; the
  patched copy's model bench at tt then printed short_channel_eye -728.6 mV (signoff sim on
  a copy with tests/faults/ctle_pair_gates.patch applied, 2026-12-22 19:17).

## Layout of the front end
Met while drawing rx_frontend (layout/rx_frontend.py), judged by `signoff run
signoff/frontend.toml --only drc,lvs,pex` on each build.
- **DRC, first build: 21 rule families failed.** Causes and fixes:
  - off-grid shapes on every layer (3.1 Offgrid, 5 nm grid): positions were sums of
    floats. Fix: every placement, floor, track and spine on a 10 nm grid, so that the
    half-widths used (0.095, 0.145, 0.195 um) land on 5 nm.
  - Cnt.g and Cnt.d (384 and 50): the gate contacts over 0.13 and 0.26 um fingers stuck out
    of the poly bar, which ended at the outer fingers' edges. Fix: the bar runs 0.15 um past
    the outer fingers' centres.
  - M1.d (103): the gate's Metal1 bar of a one-finger device was 0.26 x 0.32 um, under
    0.09 um2. Fix: 0.4 um wide at least.
  - V2.c1 (4,520, every Via2): the Metal2 drops ended 5 nm past their Via2. Fix: 0.1 um of
    endcap.
  - TM1.b (2): a 30 um cap's top plate is drawn 0.51 um inside its MIM, so the TopMetal1 tab
    started 10 nm above it. Fix: the tab starts 2 um down inside the plate.
  - NBL.b, pSD.b, EXTB.b/c, Sal.b: the kit's ntap1 draws nBuLay, and neighbouring wells'
    ties were 1.1 um apart; resistor segments with a 1.5 um spacing. Fix: 3.5 um between
    runs of different kinds or wells, the PCell's own 2 um segment spacing, 2 um between
    resistors.
- **DRC, second build: M2.b (8).** A 0.3 um finger's gate pad on Metal2 came within 0.2 um
  of its drain and source drops. Fix: the gate bar 0.30 um above the strips' top (was 0.24).
- **DRC, third build: M3.d (57).** Tracks with one Via2 were 0.3 x 0.3 um. Fix: 0.6 um long
  at least.
- **LVS, first match: 211 NMOS in the layout, 213 in the schematic.** The summer's bias
  diode xnb was left out of the placement plan. Fix: the script now stops unless every
  schematic device is placed exactly once (whole, or all its pieces).
- **Wiring on the summer outputs 436 fF** (sume_p, Magic's extraction), against the 10 fF
  that the schematic carried: every net's Metal4 spine stood at the block's right edge,
  so every Metal3 track ran across the 240 um rows to it. Fix: each spine placed near its
  own pins (clear of other spines and the MIM caps' landing pads), the summer, its two
  xt_gm and its tap in one row set, and the tracks with the most pins nearest their row:
  57-67 fF. Still six times the schematic's estimate; what it costs the lane is in
  doc/extraction.md.
- **The summers' output time constant on the extracted front end misses its 90 ps**
  (row fe_summer_tau, bench fe_tau: tt, `signoff sim signoff/frontend.toml fe_tau`).
  Schematic 68.6 ps; the extracted devices alone (every wiring capacitor moved to a
  dummy node) 71.6 ps: the wiring costs the rest. Attempt 1, spines beside their pins and
  the summer, its xt_gm and its tap in one row set (above): 120.5 ps. Attempt 2, the ctle
  between the two halves it drives (its outputs had 39 fF between them along 700 um of
  spines past the weight DACs), the DACs beside their halves, and signal tracks and spines
  0.8 um further from their neighbours: 111.5 ps (sume_p 50 fF: 9 to vdd_sume, 9 to vss,
  6.5 to the pair's own source, 6 to each xt_gm tail). Attempt 3, channel margins 0.5 um
  (shorter Metal2 drops from every drain): 107.2 ps. Open: the rest is the drop-per-finger
  wiring, each drain finger's own Metal2 drop beside its source's; a drawn summer that
  joins its drains over the device is the next step.
- **Magic extracts every finger as its own transistor**: 3,601 devices against 416 in the
  schematic, ten times the lane's front-end device count. Fix: layout/merge_extracted.py
  merges fingers with the same nets and size into one device with m (626 devices); all of
  Magic's 6,100 capacitors kept. The merged netlist is what the benches simulate, named in
  the configurations as the project's own extraction.
- **The lane's front-end pulse deck ran more than ten times slower on the extracted front
  end** (over 15 minutes where the schematic takes about 1), first because its operating
  point failed (gmin and source stepping both failed; a transient operating point took
  minutes). Causes: (1) the first merge script moved the capacitors of folded resistor
  joints one merge at a time and left 108 of them on joints already gone, nets with no DC
  path; rewritten to move them once, after all merges (total capacitance kept to 1e-17 F);
  (2) Magic's 281 rppd segments (the PCell folds a long resistor) each simulated as its own
  r3_cmc device: joined again into the schematic's 77; (3) 7,400 capacitors, 6,200 of them
  couplings, most under 1 fF: on an 8 ns cut of the deck 188 s against 13.7 s for the
  schematic, the operating point alone 55 s. Fix: couplings under 1 fF, and those to a
  supply, a code bit or the bias input, put to vss at each end, one capacitor to vss a net
  (900 capacitors): 14.4 s on the same cut.

- **Residual crosstalk doubled on the extracted front end** (row xtalk_residual, 48-62 %
  against 25 %; 22-43 % on the schematic). Attempt on the layout: both xt_shape beside the
  ctle, the two halves side by side between them (order idacs, rx_term, xt_shape left, ctle,
  even half, odd half, xt_shape right, idacs): the shapers' outputs fell from 108-114 to
  67-84 fF, the ctle's from 88 to 82 fF, the xt_gm tails rose from 290 to 325-380 fF and the
  pad from 76 to 111 fF; DRC and LVS clean, but the residual rose to 55.4 % at tt and 66.4 %
  at slow (xtalk bench, `signoff sim ... xtalk`, against 48.2 and 62.4). Not kept: the
  residual follows the shaper's own shape error (design review N1), not its wiring.

- **The compact redraw (design review D6): five failures on the way.** Metal3 track ends at
  a pin +-0.3 um fell off the 5 nm grid (48 markers): snapped. LU.a and LU.b in tall rows
  (a tie at the row's top, over 20 um from the devices): each tie drawn over its own run.
  LVS on the stacked DAC units: the gate's Metal1 extension ended before the gate strap,
  which for 4 um gates starts at the first gate's centre: run to that centre. M2.d (68):
  stacked pieces kept gate pads with no wire: not drawn. Slots of the floor plan
  overlapped or wrapped into near-empty rows (the script's own stop): re-sized.
- **The compact front end is still over its area and wiring budgets:** 0.281 mm2 against
  0.15, the core's signal nets 24.2-28.7 fF against 25, fe_summer_tau 100.2 / 105.2 /
  108.3 / 95.5 ps against 90 (`signoff run signoff/frontend.toml` on ffa8021,
  extracted; was 0.408 mm2, 46-123 fF, 106-126 ps). Causes: a channel per row in the
  block's own router, the DAC units' 0.09 mm2, and 3-4 fF of each signal net inside the
  devices and between a pair's two tracks; the summer's own output (schematic tau 74.9 ps
  at tt, 81.5 at slow_cold, with R_L 1.3 kohm) leaves about 8 fF for the wiring.

- **On the compact front end the canceller keeps about 58 % of its schematic gain** and the
  residual at tt is 66-71 % (xtalk bench at weights 0-34 on the extracted deck of 3a89058's
  layout) against about 30 % on the schematic. First cause: the left shaper's stage-1 gate
  nets carried far more wiring than the ctle's and the right shaper's (xxsl_gp 133 fF, of
  it 64 fF to xxsl_gn; xxsr_gp 51 fF, xctle_gp 61 fF), and the level shift is a capacitive
  divider at high frequency: an AC probe at 400 MHz read the left shaper's gate drive at
  58 % of the schematic's. A third layout pass (each shaper's level shift beside its own
  pair, the gate nets on their own tracks: 20-27 fF, 3-4 fF between gp and gn) brought the
  drive to 92 %, but the residual only to 60.4-62.9 % at the trained weight 10 and 55.4 %
  at weight 20 (bench xtalk at tt on 29f5a2c and 14acc2d of that pass). Second cause, from
  AC runs of the same decks (neighbour's TX pad driven, weight 32, extracted against
  schematic): at 800 MHz the shaper's stage 1 lags 13 degrees more and gains 10 % less (the
  wiring on its drains, which also feed the series capacitor), its stage 2 lags 7 degrees
  more, xt_gm and the cascode 8 degrees more; the victim's ctle picks up a low-frequency
  leak of the neighbour below 100 MHz (its output over its pad at 50 MHz reads 56 degrees
  against 22). The canceller was tuned on the schematic. Open: the shaper's stage-1 drains
  and common-gate nodes drawn with the ctle's outputs' care and listed in fe_wire, then
  the shaper's capacitor and bias set on the extraction; run X ran on 3a89058's layout, the third pass
  is in the lane since.

## Benches and CI time
- **The whole CI ran 100 to 122 minutes** (58 to 72 in the runs before): the offset bench's
  120 runs took 140 s each, three benches at a corner each measured every block again, and
  each built the model with Verilator. Cause: thr_dac's operating point did not converge by
  Newton in any try (slow_cold, seed 8, four DACs and one alone: from a .nodeset at its
  own solution, with itl1 = 400, rshunt or gmin 1e-10): each of the offset bench's 14 decisions paid about 300 iterations of gmin
  stepping. Fix: one measurement and one model build a corner, shared by the lane, xtalk
  and model benches through a lock (benches/measure.py, model/run.py); the offset bench's
  14 decisions in one transient after one operating point (the notes below): 53-62 CPU s a
  run at slow_cold against 118-138, the same trim codes as the old search on seeds 1-6 at tt
  and slow_cold, residuals within one 94 uV bisection step. The aim of 25 s is not met:
  each decision needs about 85 steps of 11 ms, four thr_dacs being 80 % of the devices.
- **The offset bench's one-transient search first gave codes and residuals off by up to
  3 mV.** Causes and fixes, in the order met: ngspice's own step control took 20-50 ps
  steps through a decision (a tighter chgtol did not help): sines on dummy capacitors hold
  5 ps from the clock edge to 150 ps after it and 15 ps on to the read; a pulse source
  once dropped the clock's breakpoint (a 43 ps step across the edge): the clock is a
  B-source with a break 25 ps before each edge; the StrongARM's tail node drifted in the
  long precharge on sub-threshold current (0.57 V after 40 ns against 0.70 V at the
  operating point) and flipped a decision with 1.5 mV of margin: the bench pulls it back
  while the clock is low; a soft read of q fed half-steps into the search at slow_cold (q
  moves 0.32 V per mV of input): a sharp read that fails on any value within 1e-5 of vdd/2,
  closed at 0.405 ns by a break; 50 ns after a 16-LSB trim step thr_dac was still 36-48 uV
  from its settled output (its slower loops, about 14 ns): decisions 100 ns apart, within
  2 uV; a 1 ns clock fall to save steps broke decisions by ringing: kept at 15 ps.
- **The old offset search's own time step moved codes:** a 25 ps step limit gave codes
  -7 -6 7 3 against -8 -6 8 3 at tt, seed 1; 1 ps gives the 5 ps results exactly. The new
  deck holds 5 ps through each decision.
- **The lane's CPU a bit stays at 4.5 to 6.5 s against an aim of 1.5.** On a 15 ns cut of the
  tt lane deck: KLU in place of Sparse was many times slower (tiny steps, stopped after 7
  minutes at 1.25 ns), Gear 1.3x slower, a 60 ps step limit no faster, reltol 2e-3 12 %
  faster (not taken: it loosens every figure). Cause: device evaluation is 85 % of the
  time, and four thr_dacs hold 600 of the lane bench's 1900 MOSFETs. Not fixed in the
  circuit; the lane bench instead runs its 272 compared bits (the specification asks for
  254) as two simulations side by side, each on the next 136 bits of the same streams with
  its own 28 bits of settling: the bench's wall time falls by about 40 %, its CPU rises by
  about 14 %.
- **The whole CI still takes 103 minutes** after these changes (run M: fresh clone of
  fea6956, 652 CPU minutes on 8 cores; 88 minutes of rows, 14 of planted faults) against the
  aim of 40. Cause: the four lane benches (two segments of 180 bits each at 5.5-7.7 CPU s a
  bit), the offset bench's 120 runs of about a minute, and the model-row fault, which
  measures and trains the model at four corners in its patched copy. Not fixed.

- **The logic's flow had no room in CI** (run R: 42 minutes without it; the flat flow's
  routing alone would have taken most of an hour). Fix: the lane hardened once and placed
  eight times (Logic, above): the flow bench takes 21 to 23 minutes at four threads and
  starts after the logic bench, about 30 minutes into the sign-off; run V, the whole
  `.ci/run` with it, took 58 minutes.

- **The layout script draws a different wiring on each run.** Two builds of the same
  commit (the working tree at 06:17 and the CI clone at 07:09) differ on Metal3, Via3 and
  Metal4: the spines' order among nets with equal pin counts came from iterating a Python
  set, whose order follows the interpreter's hash seed. Both builds pass DRC and LVS, but the
  wiring capacitance moves (sume_p 45.8 against 48.5 fF) and with it the lane's figures
  (model agreement at slow 26.0 against 29.6 %, the overrange flag at slow_cold 0 against 1).
  Fix (after run N, the CI run of 9c62b26): the net's name is the spines' last sort key;
  builds under two hash seeds are now equal on every layer.
- **The planted ctle fault gave no value in run N** (SIGNOFF FAIL on it alone): it patches
  the ctle's schematic, the model simulates the drawn front end's extraction, and the
  sign-off tool refused that extraction as no longer the patched schematic's. Fix: the
  fault rebuilds the layout from the patched cells (`build = "make layout"`), as a designer's
  slip in the schematic is drawn; in a patched copy the model bench at tt gave
  short_channel_eye -447 mV.
- **CI is still over the hour aimed at for the drawn front end** (run N: 86 minutes; run P of
  2f50884, with the lane at a 10 ps step: 101 minutes, 713 CPU minutes) with the
  extracted lane at four corners (the lane bench at 6.1-8.4 CPU s a bit on the extracted front end, against 5.5-7.7
  on the schematic). Two cuts were tried on the slowest block benches and not taken, each
  on the original against a rewritten deck at tt and slow_cold: the slicer bench (16.5-17.6
  CPU minutes a corner; about half in three DC sweeps whose every point falls back to gmin
  stepping) gained 1.26x with `noopiter` and nothing with one transient for its bisections;
  the deserialiser bench (9-17 minutes) gained 1.18-1.33x, with identical figures, by ending
  a failing sweep run at its first failed word. Neither reaches the 2x asked of it; both
  decks unchanged.
- **Three more cuts for the hour, tried on the longest benches and not taken** (each against
  the unchanged deck, on the figures of the CI of c2cfe63):
  - offset (120 runs, the largest CPU share): step-holding sines in three phases, a later
    read ramp and `noopiter`: 1.12x (iterations -11 %), every trim code the same at samples
    1-6 at tt and slow_cold, 15 of 48 residuals one bisection step (0.094 mV) apart. Halving
    the old deck's steps moved as many residuals and one code, so the bench is not more
    accurate than that step. `.options klu`: its steps stayed near 0.5 ns between decisions
    (sparse: 10 ns); stopped after 13 CPU minutes at 73 % of the run.
  - lane: its 1,958 PSP MOSFETs take 81 % of the transient in the model's own evaluation, so
    only fewer steps help. `.options klu` fails the operating point (singular matrix);
    tmax 40 or 100 ps and gear are slower (2.5-4x the rejected steps). The stimuli as B
    sources (no breakpoints at their 775 corners) cut the time points by 30 % at a 20 ps step
    (1.2-1.3x, ck 4 ps later) but by 15 % at the 10 ps step now used (1.08x, ck 1.1 ps later,
    the summer output within 1.7 mV).
  - delay (taken, 1.27x): each code's operating point from the chain's known DC state
    (.nodeset; about 40 Newton iterations where gmin stepping took some 500) and each run
    stopped 150 ps after the previous code's edge (was 480): every printed figure the same
    to its last digit at slow_cold and fast (845 against 1,064 and 730 against 928 CPU s),
    and range, largest step and edge check the same at slow, slow_cold and fast in run P.
    Its 5 ps step stays: 10 ps moved the delays by 2 ps, 4 ps by -0.25 ps.
  - The measuring bench's four workers in place of two (taken): the lane at each corner and
    the model-row fault wait on it.
- **Benches read one another's results through a cache** (design review D7; runs M to P).
  The lane, xtalk and model benches of a corner read one pickled measurement and one
  Verilator build under build/cache, under a lock: in run P the lane bench at fast printed
  figures measured in the xtalk bench's folder, and the copies made for the planted faults
  lms_tap_sign and summer_cm_sense carried the clean run's pickles under an unchanged key,
  a key that left out the simulator, the kit's model files and the OSDI set-up. Cause: the
  cache was the cut that first brought CI from 100-122 minutes to about 100. Fix: no cache.
  Each bench measures the blocks and builds the model in its own folder
  (benches/measure.py, model/run.py); the lane and xtalk benches measure the long channel
  alone, the model bench both. Run Q (the whole `.ci/run` of 689ecbe, 2026-12-21
  21:59-22:46) took 47 minutes with every row as in run P; each lane and xtalk bench spent
  3-5 minutes of its wall time on its own measurement and build. Run P took 101 minutes on
  a slower machine: the same lane bench printed 9-10 CPU s a bit there and 3.7-4.2 in run Q,
  so the two runs' times do not isolate the cache's cost.
- **The data slicers simulated a level DAC they never use** (D10). Each lane's two data
  slicers tied thr_dac's level to vss and still carried its level sinks, sign switches,
  replica and code inverters: 200 of the lane's 1,958 MOSFETs and 200 of the offset
  bench's 712. Fix: thr_trim, thr_dac's trim alone in 49 MOSFETs (the same reference, unit
  current, cascoded trim sinks and loads; the output CM held by a divider on top itself;
  an NMOS and a PMOS switch on each code line in place of the inverters). Its trim LSB is
  within 0.31 % of thr_dac's and its CM within 2.7 mV at every corner (bench trim). The
  offset bench at four corners, 30 samples, -j 4: 40 CPU minutes against 54, worst residual
  2.48 / 2.48 / 3.61 / 2.77 mV against 1.83 / 2.11 / 3.89 / 2.77 (tt / slow / slow_cold /
  fast; the mismatch draws change with the device list: in run R the residuals' standard
  deviation is 0.44-0.54 mV on the thr_trim slicers and 0.41-0.59 mV on the thr_dac ones,
  against 0.44-0.64 mV on four thr_dac slicers before); dfe_loop within 1.4 ps of its old figures; the lane's first 30 ns at tt
  175 CPU s against 193, and 3.4-3.8 CPU s a bit in run R against 3.7-4.2 in run Q; lane
  energy 15.34 against 15.39 pJ/bit. Left as it was: thr_trim's operating point still
  needs gmin stepping, as thr_dac's does (its unit-current loop fails Newton alone, with an
  ideal tail and itl1 = 5000; no .nodeset converged the whole cell at all four corners),
  and after a 16-LSB step it settles to 8 uV in 100 ns at slow against thr_dac's 1.3 uV, a
  tenth of the offset bench's 94 uV bisection step.
- **thr_dac's DC code sweeps fall back to gmin stepping at every code** (D10, slicer bench:
  576 points, about half its time). Tried: with ideal bias and ideal loads in place of
  thr_dac's loops, every level code step still needed gmin stepping, while one level bit
  cell alone converged; codes ramped in tenths of a code (each point a 0.13 V move of the
  switching gates) still fell back at 47 of 311 points and took 1.6 times as long;
  itl2 = 1000 with reltol 1e-2 did not converge either. Not fixed: the sweeps stay as they
  are.
- **A long block bench started last and ran on alone** (run Q): the sign-off tool starts
  the benches in the order of the rows that judge them, and the deserialiser bench (about
  8 minutes at slow_cold) came last among the block benches. Fix: signoff/blocks.toml lists
  its rows longest bench first.
- **The whole CI time** (D10): run R (the whole `.ci/run` of db7379e in a fresh clone,
  2026-12-21 23:38 to 2026-12-22 00:21) took 42 minutes and 293 CPU minutes on 8 cores,
  against the 75 minutes asked before the logic's flow joins it.
