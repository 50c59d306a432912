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
