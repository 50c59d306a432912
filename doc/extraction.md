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
| E | `signoff sim signoff/frontend.toml fe_tau --corner tt` on 9c62b26 | extracted |
| N | `bash .ci/run` on 9c62b26 in a fresh clone, 2026-12-21 06:59-08:25 (both configurations) | extracted |
| P | `bash .ci/run` on 2f50884 in a fresh clone, 2026-12-21 13:08-14:50 (both configurations): the layout's wiring in a fixed order, the lane bench at a 10 ps step | extracted |
| W | `bash .ci/run` on 40ebc20 in a fresh clone, 2026-12-22 07:30-08:23: the first-cut shaper and summer on the strip, the xtalk bench's victim held from time zero | extracted |
| X | `bash .ci/run` on a4683a0 in a fresh clone, 2026-12-22 17:09, stopped after its rows: the redesigned shaper and summer on the compact layout's second pass, weight DACs at four units a code | extracted |
| Y | `bash .ci/run` on 1d31bd1 in a fresh clone, 2026-12-22 18:15 (the README's run): the third layout pass, weight DACs at two units a code | extracted |
| C | `signoff sim signoff/dubxcan.toml xtalk --corner tt --schematic` and `signoff sim signoff/frontend.toml fe_tau --corner tt --schematic`, 2026-12-22, the redesigned shaper and summer | schematic, no wiring |

## 3. Figures

Each row gives tt / slow / slow_cold / fast where the run has them.

| figure | limit | before | run | after | run |
|---|---|---|---|---|---|
| summer output time constant, worst of even and odd (fe_tau) | <= 90 ps | 68.6 (tt) | S | 109.0 / 111.2 / 125.6 / 106.0 | P |
| summer output time constant, summer alone (summer bench, row summer_tau) | <= 90 ps | schematic only | M | not drawn alone | - |
| ctle gain at 800 MHz over 1 MHz, loaded by the two summers (fe_tau; at boost code 5, not the highest, see below) | - | 5.54 dB (tt) | S | 3.33 / 3.84 / 3.75 / 2.77 dB | P |
| ctle peaking, ctle alone with 50 fF loads (ctle_ac, row ctle_peaking; run M: 40 fF and the cell's 10 fF) | >= 8 dB | 8.51 / 8.74 / 8.96 / 8.27 | M | schematic only | - |
| crosstalk shape error (ctle_ac, row xt_shape_err) | <= 10 % | 209 / 157 / 219 / 274 | M | not measured on the extracted netlist | - |
| residual crosstalk at the trained weight (xtalk) | <= 25 % | 22.4 / 27.9 / 42.6 / 27.0 | M | 48.2 / 62.4 / 56.3 / 54.2 | P |
| eye height, even summer output (lane) | >= 50 mV | 445 / 423 / 546 / 411 | M | 334 / 365 / 439 / 363 | P |
| eye width, even summer output (lane) | >= 0.40 UI | 0.877 / 0.813 / 0.771 / 0.864 | M | 0.784 / 0.710 / 0.742 / 0.787 | P |
| PRBS7 errors in 272 bits (lane) | 0 | 0 / 0 / 0 / 0 | M | 0 / 0 / 0 / 0 | P |
| energy per bit (lane) | <= 30 pJ | 15.48 (tt) | M | 15.39 / 12.71 / 12.35 / 18.37 | P |
| model against transistors, eye height (lane) | <= 20 % | 14.6 / 10.7 / 0.6 / 19.8 | M | 17.4 / 23.6 / 9.0 / 23.0 | P |
| trained DFE tap, signed code (lane) | - | -9 / -7 / -13 / -13 | M | 5 / -2 / 6 / -6 | P |
| trained crosstalk weight code (lane) | - | not kept from run M | M | 24 / 10 / 12 / 24 | P |
| lane CPU a bit | - | 5.5-7.7 s | M | 8.9-10.3 s (10 ps step, eight benches at once) | P |

## 4. Reading

- The wiring of each summer output is 46-58 fF (Magic), against the 10 fF estimate the
  schematic carried; its time constant misses the 90 ps budget at every corner (row
  fe_summer_tau, open, with its three layout attempts in `doc/failures.md`). The slower
  summer shrinks the eye by 48-111 mV and its width by up to 0.1 UI; the lane still
  carries PRBS7 error-free at every corner with 334 mV and 0.71 UI or more (run P).
  Run N's layout placed some spines in an order that varied from run to run (doc/failures.md);
  run P's is fixed.
- The ctle's outputs carry 86-88 fF of wiring; in place, with both summers' pairs on them, its
  boost at 800 MHz falls from 5.5 to 3.3 dB at tt (2.8-3.8 dB over the corners). The ctle bench's 50 fF loads (row
  ctle_peaking, 8.5 dB) stand for less than the ctle drives even in the schematic.
- Residual crosstalk roughly doubles: the main path (ctle into the summers) and the
  crosstalk path (xt_shape into the xt_gm pairs, 108-123 fF on each shaper output) are
  slowed by different amounts, on top of the shaper's own error (design review N1). Shorter
  shaper outputs (67-84 fF, the shapers beside the ctle) made it worse, not better
  (doc/failures.md). The weight trains to 10-24, and the overrange runs then reach the top
  code at 0.9x of the range at slow (row overrange_flag, open).
- The transistor lane's eye centre sits 31-91 ps before its sampling instant (run P), so
  the model's eye against the lane's misses 20 % at slow and fast (row model_agreement,
  open). Of that, 13-25 ps was the lane bench's 20 ps time step (its delay line ran late;
  at 10 ps, run P, the model's instant is 0.5-12.9 ps from the lane's); the slicers
  themselves in place of the 20 fF stand-in moved nothing; the lane's eye has a notch at
  its sampling instant, the two slicers' kickback, which the model lacks (doc/failures.md).

## 5. The compact front end and the redesigned canceller

The front end was redrawn as a compact block and its shaper and summer redesigned (design
review D1, D2, D4, D6). The table below compares the schematic (run C) with the drawn
block (runs X and Y), each row tt / slow / slow_cold / fast where the run has them.

| figure | limit | schematic | run | drawn | run |
|---|---|---|---|---|---|
| summer output time constant (fe_tau) | <= 90 ps | 74.9 (tt, four units a code) | C | 97.4 / 102.3 / 104.8 / 92.5 | Y |
| ctle gain at 800 MHz over 1 MHz in place (fe_tau; at boost code 5, not the highest, see below) | - | 5.44 (tt, four units a code) | C | 4.99 / 5.54 / 5.61 / 4.39 dB | Y |
| worst core signal net's wiring (fe_wire) | <= 25 fF | - | - | 25.22 (ctp) | Y |
| area | <= 0.15 mm2 | - | - | 0.242 mm2 | Y |
| residual crosstalk at the trained weight (xtalk) | <= 25 % | 35.7 (tt, four units a code) | C | 63.3 / 69.0 / 52.1 / 59.4 | Y |
| trained crosstalk weight code (xtalk) | - | 15 (tt, four units a code) | C | 18 / 16 / 22 / 23 | Y |
| eye height, even summer output (lane) | >= 50 mV | - | - | 545 / 457 / 553 / 558 | Y |
| eye width, even summer output (lane) | >= 0.40 UI | - | - | 0.784 / 0.755 / 0.813 / 0.800 | Y |
| PRBS7 errors in 272 bits (lane) | 0 | - | - | 0 / 0 / 0 / 0 | Y |
| model against transistors, eye height (lane) | <= 20 % | - | - | 12.5 / 16.9 / 2.3 / 17.2 | Y |
| energy per bit (lane) | <= 30 pJ | - | - | 15.85 (tt) | Y |

The drawn block carries the eye better than the strip did (run P: 334-439 mV), and the
model now agrees with the transistor lane at every corner. The canceller does not: on the
schematic it leaves 35.7 % at tt, on the drawn block 52-69 %, worse than the first-cut
shaper on the strip (run W: 38-56 %). An AC comparison of the two netlists at 800 MHz puts
13 and 7 degrees of extra lag in the shaper's two stages and 8 in xt_gm and the cascode,
and a low-frequency leak of the neighbour into the victim's ctle (doc/failures.md, Layout
of the front end). The canceller has to be tuned on the extraction.

Note that bench fe_tau set its boost to the highest code from the vector vdd after an ac
run, where vdd is the node's ac value, so every ctle gain in place quoted above was taken
at the long mode's code 5. With the bench mended (2026-12-23, `signoff sim
signoff/frontend.toml fe_tau --corner tt` on the drawn block as committed) the ctle
in place gives 7.14 dB at code 7 and 4.99 dB at code 5, the summers' time constant
unchanged at 97.3-97.4 ps.

