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
