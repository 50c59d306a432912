# dubxcan

dubxcan is a die-to-die data slice on IHP SG13G2 (1.2 V CMOS): eight single-ended lanes
at 1.6 Gb/s each with a forwarded 800 MHz clock, clocked at half rate, for chiplets on an
organic package with fine-line redistribution. Each lane has a 50 ohm inverter driver, a
split termination, a CTLE, a crosstalk feed-forward equaliser that subtracts the
neighbours' received signals through shaped transconductors, a one-tap DFE, four
StrongARM slicers with offset trim, and a transistor 1:4 deserialiser per half. This
repository holds the lane's circuits (hand-written SPICE on the kit's devices), the
channel models, the benches, the training logic in synthesisable SystemVerilog (`rtl/`),
the real-number model of eight lanes that closes the logic's loops (`model/`), and the
sign-off configuration that judges them. The logic trains every lane on the model: slicer
offset calibration, lock and alignment, sign-sign LMS of the DFE tap (signed), the
crosstalk weight and the error levels, clock-delay centring and a final pass; the
transistor lane then runs on the codes it found.

```
 even ─┐ tx_mux2  tx_drv (inv + rppd = 50 Ω)   5-conductor RLGC      rx_term (2 x 100 Ω) + vmid
 odd  ─┴─[2:1]────[▷]─/\/\─pad═════════════════════════pad──┬─ ctle (pad vs vmid, +0.3 V level shift)
          ck800             neighbours ±1, ±2 toggle        │     └─► summer_e ─► slicer d_e, e_e ─► deser4_e ─┐
 left pad  ─► xt_shape_l ─► xt_gm (weight) into each summer │     └─► summer_o ─► slicer d_o, e_o ─► deser4_o ─┤
 right pad ─► xt_shape_r ─► xt_gm (weight) into each summer │  dfe_tap: latched d_o ─► summer_e, d_e ─► summer_o├─► RTL
 clock lane: tx_drv ═══ rx_term ─► clk_rx (self-referenced) ─► dly_line (7 b) ─► clk_buf ─► ck, ckb ─► clk_div ┘
```

## Results

Every row of the specification (and, marked "project", the project's own rows on its
block budgets and design-review runs), with its limit and the figure at each corner, from
the sign-off run `signoff run signoff/dubxcan.toml` named below the table. "pending" rows
are on the open list, `signoff/pending`, with their reason and best figure. The rows
judge schematics: no block is drawn or extracted yet; the model rows come from the model,
the lane rows from the transistor lane.

<!-- results: made by doc/results_table.py -->
| row | requirement | limit | tt | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|---|
| prbs_long_errors | PRBS7 at 1.6 Gb/s over the long channel, all four neighbours toggling, trained codes, transistor lane | <= 0 bits | 0 | 0 | 0 | 0 | met |
| prbs_long_bits | bits compared in that run: two PRBS7 periods, so each pattern bit lands once in each half | >= 254 bits | 280 | 280 | 280 | 280 | met |
| eye_height_slow | vertical eye at the even summer output, differential | >= 50 mV |  | 351.9 | 459.4 |  | met |
| eye_width_slow | horizontal eye at the even summer output | >= 0.4 UI |  | 0.922 | 0.896 |  | met |
| energy_per_bit | mux to deserialiser, with the delay line, the clock buffers and one eighth of the clock lane's driver, termination and receiver | <= 30 pJ/bit | 15.39 |  |  |  | met |
| model_agreement | model eye height at the even summer output against the transistor lane's, same corner and codes | <= 20 % |  |  |  |  | pending: not built: the model does not exist yet, so the lane bench prints no model_error_pct at any corner |
| xtalk_residual | victim held, neighbours toggling, long channel: peak-to-peak at the even summer output at the trained weight, as a share of that at zero weight | <= 25 % | 24.34 | 20.81 | 36.24 | 26.39 | pending: unmet at slow_cold (36.2 %) and fast (26.4 %) against 25 % (tt 24.3 %, slow 20.8 %), best searched weight at each corner; xt_shape's shape and delay do not track the ctle over corners (group delay +33 ps at slow, -19 ps at fast against 10 ps); first cut, attempt 1 of 3 |
| slicer_offset | input-referred offset after trim, worst slicer of each mismatch sample | <= 10 mV | 6.234 (worst of 30 mismatch samples) | 2.766 (worst of 30 mismatch samples) | 6.047 (worst of 30 mismatch samples) | 8.016 (worst of 30 mismatch samples) | met |
| delay_range_fast | delay-line range, first to last code | >= 625 ps |  |  |  | 952.2 | met |
| delay_step_slow | largest step between adjacent codes | <= 30 ps |  | 21.41 | 19.56 |  | met |
| short_channel_eye | short channel, short-channel mode, trained codes: eye height at the even summer output, model | >= 60 mV |  |  |  |  | pending: not built: the model and the short-channel mode do not exist yet (bench model missing) |
| overrange_flag | coupling beyond the weight range: the sequencer times out and sets its flag (1), model | >= 1 flag |  |  |  |  | pending: not built: the model and the logic's overrange flag do not exist yet (bench model missing) |
| eye_width_1e12 | eye width at BER 1e-12, model estimate with 2 mV rms noise and 2 ps rms jitter | >= 0.2 UI |  |  |  |  | stretch, not measured: the model is not built yet |
| training_time_long | training, reset to done, long channel, model | <= 100 us |  |  |  |  | stretch, not measured: the model is not built yet |
| training_time_short | training, reset to done, short channel, model | <= 100 us |  |  |  |  | stretch, not measured: the model is not built yet |
| logic_bench | failed checks of the SystemVerilog bench | <= 0 checks |  |  |  |  | pending: not built: the SystemVerilog logic and its bench do not exist yet |
| flow_setup_slack | worst setup slack of the routed logic, slow and fast Liberty | >= 0 ns |  |  |  |  | pending: not built: the logic's OpenROAD flow does not exist yet |
| flow_hold_slack | worst hold slack of the routed logic, slow and fast Liberty | >= 0 ns |  |  |  |  | pending: not built: the logic's OpenROAD flow does not exist yet |
| flow_drc | DRC markers on the routed logic's GDS | <= 0 markers |  |  |  |  | pending: not built: the logic's OpenROAD flow does not exist yet |
| chan_long_s21 (project) | long channel through \|S21\| at 800 MHz | >= -7.2 and <= -6.8 dB | -6.999 |  |  |  | met |
| chan_short_s21 (project) | short channel through \|S21\| at 800 MHz | >= -2.2 and <= -1.8 dB | -2 |  |  |  | met |
| chan_long_fext1 (project) | long channel adjacent far-end crosstalk over through, 800 MHz | >= 0.19 and <= 0.21 ratio | 0.2005 |  |  |  | met |
| chan_long_fext2 (project) | long channel next-but-one far-end crosstalk over through, 800 MHz | >= 0.038 and <= 0.042 ratio | 0.03995 |  |  |  | met |
| chan_short_fext1 (project) | short channel adjacent far-end crosstalk over through, 800 MHz | >= 0.095 and <= 0.105 ratio | 0.0999 |  |  |  | met |
| chan_short_fext2 (project) | short channel next-but-one far-end crosstalk over through, 800 MHz | >= 0.0095 and <= 0.0105 ratio | 0.01001 |  |  |  | met |
| chan_long_pulse (project) | long channel: ngspice pulse against the pulse from an FFT of its S21, share of the peak | <= 2 % | 0.002 |  |  |  | met |
| tx_rout_up (project) | tx_drv pull-up output resistance, 50 ohm +-15 % | >= 42.5 and <= 57.5 ohm | 49.88 | 56.21 | 54.58 | 44.28 | met |
| tx_rout_dn (project) | tx_drv pull-down output resistance, 50 ohm +-15 % | >= 42.5 and <= 57.5 ohm | 49.91 | 56.41 | 53.94 | 45.17 | met |
| tx_rout_match (project) | tx_drv pull-up against pull-down | >= -5 and <= 5 % | 0.05582 | 0.3531 | 1.179 | 1.991 | met |
| term_r (project) | rx_term Thevenin resistance, 50 ohm +-15 % | >= 42.5 and <= 57.5 ohm | 49.86 | 55.34 | 54.24 | 44.94 | met |
| term_vmid (project) | vmid against vdd/2 | >= -10 and <= 10 mV | 0.000569 | 0.0005138 | 0.0005136 | 0.0006269 | met |
| bias_current (project) | bias_gen's mirrored current against 20 uA | >= -25 and <= 25 % | -1.153 | -6.3 | -2.475 | 4.292 | met |
| ctle_dc_gain (project) | ctle DC gain at the middle boost code | >= -3 and <= 3 dB | -1.935 | -2.848 | -2.067 | -1.532 | met |
| ctle_peaking (project) | ctle peaking at 800 MHz at the highest boost code (range 0-8 dB) | >= 8 dB | 6.701 | 7.541 | 7.966 | 5.892 | pending: unmet: ctle peaking at the highest boost code 6.7 / 7.5 / 8.0 / 5.9 dB (tt / slow / slow_cold / fast) against the 8 dB range; output capacitance with the summer's load caps the 800 MHz gain; the lane's search takes boost 7 and the lane's eye is open at every corner (352-459 mV) |
| xt_shape_delay (project) | xt_shape group delay against ctle's, 400-800 MHz (design review R1) | >= -10 and <= 10 ps | 6.478 | 33.32 | 8.85 | -19.32 | pending: unmet at slow (+33 ps) and fast (-19 ps) against 10 ps; xt_shape's second stage gm tracks corners unlike the ctle's resistor-set output pole |
| r2_headroom (project) | every tail and input device of the pad-facing pairs in saturation, pad high and low (design review R2) | >= 0 mV | 91.35 | 68.48 | 29.7 | 121.5 | met |
| r2_headroom_clk (project) | clk_rx's pad-facing pair and tail in saturation with the pad at its low and high level (design review R2) | >= 0 mV | -41.2 | -100.7 | -74.77 | 14.58 | pending: unmet: clk_rx's tail leaves saturation at the pad's low level, -41 / -101 / -75 mV at tt / slow / slow_cold (+15 mV fast); its first stage needs a lower load drop or a larger gate level; a try with half-density tails moved the fault to the input pair |
| summer_cm_low (project) | summer output common mode, lowest over tap and weight codes 0 and 63 | >= 0.72 V | 0.7509 | 0.7411 | 0.7484 | 0.7513 | met |
| summer_cm_high (project) | summer output common mode, highest over tap and weight codes 0 and 63 | <= 0.78 V | 0.7632 | 0.7588 | 0.7574 | 0.763 | met |
| summer_tau (project) | summer output time constant (design review R6) | <= 90 ps | 73.48 | 78.95 | 80.49 | 68.65 | met |
| summer_main (project) | summer differential output for a +-0.1 V input step | >= 150 mV | 178.7 | 170.7 | 188.9 | 180.9 | met |
| idac_dnl (project) | idac differential non-linearity | <= 0.5 LSB | 2.008e-05 | 1.056e-05 | 5.985e-06 | 0.0003344 | met |
| idac_monotonic (project) | idac monotonic over 64 codes | >= 1 flag | 1 | 1 | 1 | 1 | met |
| dfe_loop (project) | odd clock edge through the odd data slicer to 90 % of the tap step at the even summer, 10 mV in (design review R6) | <= 520 ps | 320.5 | 420 | 454.3 | 252.9 | met |
| slicer_tcq (project) | slicer clock to q, 10 mV input | <= 250 ps | 201.7 | 284.4 | 318.4 | 145.3 | pending: unmet at slow (284 ps) and slow_cold (318 ps) against 250 ps; the latch regenerates slowly at 1.14 V; the DFE loop still meets its 520 ps (454 ps at slow_cold) |
| slicer_hold (project) | slicer output held one clock period | >= 1 flag | 1 | 1 | 1 | 1 | met |
| thr_trim_monotonic (project) | thr_dac trim monotonic | >= 1 flag | 1 | 1 | 1 | 1 | met |
| thr_level_monotonic (project) | thr_dac level monotonic, both signs | >= 1 flag | 1 | 1 | 1 | 1 | met |
| clock_duty (project) | ck and ckb high time against 625 ps through clk_rx, dly_line and clk_buf (clk_rx 8 ps plus dly_line 5 ps) | <= 13 ps | 2.538 | 4.054 | 5.229 | 4.351 | met |
| clock_skew (project) | ck against ckb crossing skew | <= 10 ps | 1.206 | 1.67 | 1.929 | 1.158 | met |
| txmux_edge (project) | tx_mux2 output edge 10-90 % | <= 120 ps | 66.54 | 92.77 | 80.18 | 49.52 | met |
| txmux_function (project) | tx_mux2 carries the right bits | >= 1 flag | 1 | 1 | 1 | 1 | met |
| clkdiv_function (project) | clk_div divides by 2, 4, 8 after reset from both start states | >= 1 flag | 1 | 1 | 1 | 1 | met |
| deser_function (project) | deser4 gives a known pattern and one marked error at the stated bits | >= 1 flag | 1 | 1 | 1 | 1 | met |
| deser_setup (project) | deser4 setup margin | >= 100 ps | 330.1 | 309.8 | 309.8 | 340.2 | met |
| deser_hold (project) | deser4 hold margin | >= 100 ps | 835.5 | 826.6 | 826.6 | 844.5 | met |
<!-- end of results -->

Run: `bash .ci/run` (the whole `signoff run signoff/dubxcan.toml`) on commit 873889d,
2026-12-20, in a fresh clone with an empty HOME and CI=true; the run had not finished when this page was written (its lane, xtalk and offset benches had); the table above is still the one of the sign-off run of 2026-12-19 and is to be regenerated from this run (`python3 doc/results_table.py --readme RUN`). At every
corner the logic trained the model's eight lanes on parameters measured from the
transistor cells at that corner, and the transistor lane then carried 280 compared PRBS7
bits without error over the long channel with all four neighbours toggling, on model lane
3's codes: the DFE tap trained to -9 / -7 / -13 / -13 codes (tt / slow / slow_cold / fast;
h1 is negative at the long mode's boost 5), the model's eye height within 0.6-17.7 % of the
transistor lane's. Residual crosstalk misses its 25 % at three corners (design review N1,
open). The crossed corners and the design review's runs are in `doc/crossed_corners.md`
and `doc/design_review.rst`; the datasheet is not written yet.

![eye at tt](doc/eye_tt.png)

`doc/eye_tt.png`: the even summer output at tt, folded on the even slicer's sampling
instants, from that run's lane bench. `doc/training.png`: lane 3's codes while the logic
trains the model at tt, and `doc/bathtub.png`: the model's statistical eye (2 mV rms
noise, 2 ps rms jitter), both from the same lane bench (`make plots RUN=...`).
`doc/channel.png`: loss and crosstalk ratios of both channels (`python3 channel/fit.py --plot`).

## Set-up and the two commands

The project needs ngspice (45), Verilator (5), Icarus Verilog (13), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off tool
**`signoff`** on PATH. `signoff` is the project's sign-off: `signoff run
signoff/dubxcan.toml` runs every check and row, and only a last line of **SIGNOFF PASS** is
signed off (SIGNOFF OPEN means that all that failed is on the open list, `signoff/pending`).

```
make lane     # the main job: measure the blocks, train on the model, run the transistor lane at tt
make test     # the tests: unit tests, the open list, then the whole sign-off run (.ci/run calls this)
```

`make lane` measures the model's parameters from the transistor blocks at tt
(`benches/measure.py`), trains the eight lanes of the model with the logic in the loop, and
runs the whole transistor lane on lane 3's trained codes; it prints `errors`, `bits`,
`eye_mv`, `eye_ui` (even summer output, the width at the data slicer's fixed threshold),
`energy_pj`, `model_error_pct` and the trained codes. Longer runs outside CI: `make crossed`
(the block benches at the crossed corners of `signoff/crossed.toml`) and `make r5` (the lane
at slow with the TX supply 60 mV below the RX's); their results are in
`doc/design_review.rst`.

## Layout of the repository
| path | what |
|---|---|
| `cells/` | one transistor block a file, named as its subcircuit (the architecture's table) |
| `lane/` | the levels above the cells (`rx_frontend`, `rx_half`, `lane_tx`/`lane_rx`, `clock_tx`/`clock_rx`): wiring only |
| `channel/` | `fit.py` and the two channels it generates (five coupled RLGC conductors and a clock conductor) |
| `rtl/` | the logic: one module a file, `dubxcan_logic` on top; constants and the modes' boost codes in `dubxcan_pkg.sv` |
| `model/` | the real-number model of eight lanes, its harness and runner, the link budget (`budget.py`) |
| `benches/` | plain ngspice decks for the blocks; `measure.py`, `model.py`, `lane.py`, `xtalk.py`, `logic.py`, `dlystep.py`, `channel.py` |
| `signoff/` | the configuration (`dubxcan.toml`, `blocks.toml`), the locked limits (an unchanged copy), `crossed.toml` and `sweeps.toml` for runs outside CI, and `pending`, the open list |
| `tests/` | unit tests of the benches' and the model's code; `tests/cases/` the project's own inputs; `tests/faults/` the planted faults |
| `doc/` | interfaces, registers, the design review table, design failures, plots |
