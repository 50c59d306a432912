# dubxcan -- what the drawn front end's extraction moves

## 1. Scope

Each front-end figure before the front end was drawn and after, on its extracted netlist.
The front end (`rx_frontend`: termination, ctle, both crosstalk shapers, both summers with
their xt_gm and dfe_tap branches and the six current DACs) is drawn by
`layout/rx_frontend.py`, extracted by the sign-off tool (Magic, capacitance only) and
merged by `layout/merge_extracted.py` (parallel fingers as one device with m, folded
resistor segments joined, couplings under 1 fF and those to steady nets put to vss).

## 2. Runs

The table below names its runs by letter.

| run | what | netlist of the front end |
|---|---|---|
| M | `bash .ci/run` on fea6956 (the README's run before this change) | schematic, with 10 fF of estimated wiring on each ctle, xt_shape and summer output and 30 fF on vmid |
| S | `signoff sim signoff/frontend.toml fe_tau --corner tt --schematic` on 9c62b26 | schematic, no wiring |
| X | `signoff sim signoff/frontend.toml fe_tau --corner tt` on 9c62b26 | extracted |
| N | `bash .ci/run` on 9c62b26 in a fresh clone, 2026-12-21 06:59-08:25 (both configurations; the README's run) | extracted |

## 3. Figures

Each row gives tt / slow / slow_cold / fast where the run has them.

| figure | limit | before | run | after | run |
|---|---|---|---|---|---|
| summer output time constant, worst of even and odd (fe_tau) | <= 90 ps | 68.6 (tt) | S | 109.3 / 111.6 / 126.0 / 106.2 | N |
| summer output time constant, summer alone (summer bench, row summer_tau) | <= 90 ps | schematic only | M | not drawn alone | - |
| ctle gain at 800 MHz over 1 MHz, highest boost, loaded by the two summers (fe_tau) | - | 5.54 dB (tt) | S | 3.14 / 3.68 / 3.58 / 2.55 dB | N |
| ctle peaking, ctle alone with 50 fF loads (ctle_ac, row ctle_peaking; run M: 40 fF and the cell's 10 fF) | >= 8 dB | 8.51 / 8.74 / 8.96 / 8.27 | M | schematic only | - |
| crosstalk shape error (ctle_ac, row xt_shape_err) | <= 10 % | 209 / 157 / 219 / 274 | M | not measured on the extracted netlist | - |
| residual crosstalk at the trained weight (xtalk) | <= 25 % | 22.4 / 27.9 / 42.6 / 27.0 | M | 48.7 / 62.8 / 56.7 / 55.0 | N |
| eye height, even summer output (lane) | >= 50 mV | 445 / 423 / 546 / 411 | M | 336 / 355 / 438 / 357 | N |
| eye width, even summer output (lane) | >= 0.40 UI | 0.877 / 0.813 / 0.771 / 0.864 | M | 0.787 / 0.707 / 0.749 / 0.787 | N |
| PRBS7 errors in 272 bits (lane) | 0 | 0 / 0 / 0 / 0 | M | 0 / 0 / 0 / 0 | N |
| energy per bit (lane) | <= 30 pJ | 15.48 (tt) | M | 15.37 / 12.80 / 12.35 / 18.35 | N |
| model against transistors, eye height (lane) | <= 20 % | 14.6 / 10.7 / 0.6 / 19.8 | M | 15.8 / 29.6 / 9.5 / 23.1 | N |
| trained DFE tap, signed code (lane) | - | -9 / -7 / -13 / -13 | M | 3 / -1 / 5 / -6 | N |
| trained crosstalk weight code (lane) | - | not kept from run M | M | 23 / 10 / 12 / 23 | N |
| lane CPU a bit | - | 5.5-7.7 s | M | 5.5-7.7 s | N |

## 4. Reading

- The layout script of 9c62b26 placed some spines in an order that varied from run to run
  (doc/failures.md); run N's figures are those of its own build. The wiring of each
  summer output is 46-58 fF (Magic), against the 10 fF estimate the
  schematic carried; its time constant misses the 90 ps budget at every corner (row
  fe_summer_tau, open, with its three layout attempts in `doc/failures.md`). The slower
  summer shrinks the eye by 55-110 mV and its width by up to 0.1 UI; the lane still
  carries PRBS7 error-free at every corner with 336 mV and 0.70 UI or more.
- The ctle's outputs carry 86-88 fF of wiring; in place, with both summers' pairs on them, its
  boost at 800 MHz falls from 5.5 to 3.1 dB at tt (2.5-3.7 dB over the corners). The ctle bench's 50 fF loads (row
  ctle_peaking, 8.5 dB) stand for less than the ctle drives even in the schematic.
- Residual crosstalk roughly doubles: the main path (ctle into the summers) and the
  crosstalk path (xt_shape into the xt_gm pairs, 108-123 fF on each shaper output) are
  slowed by different amounts, on top of the shaper's own error (design review N1). The
  weight trains to 10-23, and the overrange runs then reach the top code at 0.9x of the
  range at slow (row overrange_flag, open).
- The transistor lane's eye centre sits 35-99 ps before the sampling instant that the
  model trains, so the model's eye against the lane's misses 20 % at slow and fast (row
  model_agreement, open); the model's pulses come from the same extracted front end, with
  20 fF standing for each summer output's two slicers.
