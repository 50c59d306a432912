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
are on the open list, `signoff/pending`, with their reason and best figure. The front end
(`rx_frontend`) is drawn: the lane, xtalk and model rows simulate its extracted netlist
with the other blocks' schematics, and the row fe_summer_tau comes from the front end's
own sign-off run (`signoff run signoff/frontend.toml`); the block benches' rows judge the
schematic cells. The column "from" says which, row by row.

<!-- results: made by doc/results_table.py -->
| row | requirement | from | limit | tt | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|---|---|
| prbs_long_errors | PRBS7 at 1.6 Gb/s over the long channel, all four neighbours toggling, trained codes, transistor lane | transistors, front end extracted | <= 0 bits | 0 | 0 | 0 | 0 | met |
| prbs_long_errors_tt | PRBS7 at 1.6 Gb/s over the long channel, all four neighbours toggling, trained codes, transistor lane, typical corner alone | transistors, front end extracted | <= 0 bits | 0 |  |  |  | met |
| prbs_long_bits | bits compared in that run: two PRBS7 periods, so each pattern bit lands once in each half | transistors, front end extracted | >= 254 bits | 272 | 272 | 272 | 272 | met |
| eye_height_slow | vertical eye at the even summer output, differential | transistors, front end extracted | >= 50 mV |  | 451.4 | 556.4 |  | met |
| eye_width_slow | horizontal eye at the even summer output | transistors, front end extracted | >= 0.4 UI |  | 0.762 | 0.803 |  | met |
| energy_per_bit | mux to deserialiser, with the delay line, the clock buffers and one eighth of the clock lane's driver, termination and receiver | transistors, front end extracted | <= 30 pJ/bit | 15.86 |  |  |  | met |
| model_agreement | model eye height at the even summer output against the transistor lane's, same corner and codes | transistors, front end extracted | <= 20 % | 13.86 | 17.79 | 4.05 | 16.73 | met |
| xtalk_residual | victim held, neighbours toggling, long channel: peak-to-peak at the even summer output at the trained weight, as a share of that at zero weight | transistors, front end extracted | <= 25 % | 60.22 | 66.97 | 53.79 | 59.44 | pending: unmet on the extracted front end: 60.2 / 67.0 / 53.8 / 59.4 % (tt / slow / slow_cold / fast) at the trained weights 22 / 18 / 20 / 23 with the bench sources (local CI run of 6a752c5, 2026-12-23 04:42); 63.3 / 69.0 / 52.1 / 59.4 % at 18 / 16 / 22 / 23 before them (local CI run Y of 1d31bd1, 2026-12-22 18:15, weight DACs at two units a code, the third layout pass); run X (four units a code, the second pass) 72.4 / 77.5 / 72.5 / 73.7 %; run W, with the first-cut shaper and summer, 42.1 / 56.4 / 48.4 / 38.4 %, so the redesign has not yet paid off on the drawn block. The schematic front end gives 35.7 % at tt at its trained weight and about 30 % at the best. Causes on the drawn block (doc/failures.md, Layout of the front end): lags of 13 and 7 degrees at 800 MHz in the shaper's two stages and 8 in xt_gm and the cascode against the schematic, and a low-frequency leak of the neighbour into the victim's ctle; the canceller was tuned on the schematic, and on the schematic its path lags the crosstalk by about 22 ps in the shaper and 26 ps in the summer's cascode. Attempts: N1's three shaper redesigns, one layout attempt on the strip, the shaper redesigned with a zero at DC and a pole (design review D1, D2) with two variants, a delay-matching resistor at the summers' inputs, a layout pass on the shapers' level shifts, and a canceller rebuilt around its latency (the ctle itself as the copy, xt_gm as cap-degenerated binary slices on the summer outputs), which reached 17.7 % (tt) and 24.6 % (slow_cold) at its best code on the schematic but whose drawn slices did not add up to a monotonic weight, so it was not kept (doc/failures.md, The canceller rebuilt around its latency) |
| slicer_offset | input-referred offset after trim, worst slicer of each mismatch sample | schematic | <= 10 mV | 2.484 (worst of 30 mismatch samples) | 2.484 (worst of 30 mismatch samples) | 3.609 (worst of 30 mismatch samples) | 2.766 (worst of 30 mismatch samples) | met |
| delay_range_fast | delay-line range, first to last code | schematic | >= 625 ps |  |  |  | 952.2 | met |
| delay_step_slow | largest step between adjacent codes | schematic | <= 30 ps |  | 21.41 | 19.56 |  | met |
| short_channel_eye | short channel, short-channel mode, trained codes: eye height at the even summer output, model | model (blocks measured on the extracted front end) | >= 60 mV | 616.2 | 539.6 | 562.2 | 632.5 | met |
| overrange_flag | coupling beyond the weight range: the sequencer times out and sets its flag (1), model | model (blocks measured on the extracted front end) | >= 1 flag | 0 | 0 | 0 | 0 | pending: unmet: 0 at every corner in the local CI run of 6a752c5 (2026-12-23 04:42, the hit count over the final pass, bench sources in the decks): at 1.1x the weight's range 7 / 8 / 6 / 8 of 8 lanes flag (tt / slow / slow_cold / fast), 1.3x and 2x flag every lane, and 0.9x flags 3 lanes at slow and edge lane 0 at fast, whose lanes rest at 59-63 there; on the decks before the bench sources the same logic flagged every lane at 1.1x and none at 0.9x at slow and fast and 7 of 8 at tt (model bench, 2026-12-23). The lanes' own best weights sit a few codes either side of the inner lanes' median that sets the range. Attempts: 4 (analysis before the layout; the lean logic's rail rule; the main path's gain kept apart from the canceller and the range from two couplings, which mended 0.9x; a hit count over the whole final pass), doc/failures.md |
| eye_width_1e12 | eye width at BER 1e-12, model estimate with 2 mV rms noise and 2 ps rms jitter | model (blocks measured on the extracted front end) | >= 0.2 UI | 0.752 | 0.72 | 0.76 | 0.768 | met (stretch) |
| training_time_long | training, reset to done, long channel, model | model (blocks measured on the extracted front end) | <= 100 us | 60.15 | 68.47 | 63.67 | 59.99 | met (stretch) |
| training_time_short | training, reset to done, short channel, model | model (blocks measured on the extracted front end) | <= 100 us | 61.27 | 57.91 | 69.27 | 59.19 | met (stretch) |
| logic_bench | failed checks of the SystemVerilog bench | logic | <= 0 checks | 0 |  |  |  | met |
| logic_reset | outputs of the logic that are unknown (X or Z) after reset, Icarus reset test | logic | <= 0 outputs | 0 |  |  |  | met |
| flow_setup_slack | worst setup slack of the routed logic, slow and fast Liberty | logic, routed | >= 0 ns | 0.148 |  |  |  | met |
| flow_hold_slack | worst hold slack of the routed logic, slow and fast Liberty | logic, routed | >= 0 ns | 0.025 |  |  |  | met |
| flow_drc | DRC markers on the routed logic's GDS | logic, routed | <= 0 markers | 0 |  |  |  | met |
| chan_long_s21 (project) | long channel through \|S21\| at 800 MHz | channel model | >= -7.2 and <= -6.8 dB | -6.999 |  |  |  | met |
| chan_short_s21 (project) | short channel through \|S21\| at 800 MHz | channel model | >= -2.2 and <= -1.8 dB | -2 |  |  |  | met |
| chan_long_fext1 (project) | long channel adjacent far-end crosstalk over through, 800 MHz | channel model | >= 0.19 and <= 0.21 ratio | 0.2005 |  |  |  | met |
| chan_long_fext2 (project) | long channel next-but-one far-end crosstalk over through, 800 MHz | channel model | >= 0.038 and <= 0.042 ratio | 0.03995 |  |  |  | met |
| chan_short_fext1 (project) | short channel adjacent far-end crosstalk over through, 800 MHz | channel model | >= 0.095 and <= 0.105 ratio | 0.0999 |  |  |  | met |
| chan_short_fext2 (project) | short channel next-but-one far-end crosstalk over through, 800 MHz | channel model | >= 0.0095 and <= 0.0105 ratio | 0.01001 |  |  |  | met |
| chan_long_pulse (project) | long channel: ngspice pulse against the pulse from an FFT of its S21, share of the peak | channel model | <= 2 % | 0.002 |  |  |  | met |
| r4_start_phases (project) | lanes whose sampling clocks start spread over two UI all train, with no flag or error, on both channels (design review R4) | model (blocks measured on the extracted front end) | >= 8 lanes | 8 | 8 | 8 | 8 | met |
| r5_skewed_training (project) | lanes with slicer, ctle and pad offsets (vmid, driver) at their budget edges all train, with no flag or error, on both channels (design review R5) | model (blocks measured on the extracted front end) | >= 8 lanes | 8 | 8 | 8 | 8 | met |
| d14_instant_offset (project) | trained sampling instant against the middle of the 1e-12 eye (2 mV rms noise, 2 ps rms jitter), largest over the lanes of both channels (design review D14) | model (blocks measured on the extracted front end) | <= 0.05 UI | 0.016 | 0.028 | 0.02 | 0.028 | met |
| r3_level_reach (project) | error level's full scale over the highest level the model's lanes train to, both channels (design review R3, N2) | model (blocks measured on the extracted front end) | >= 1.3 ratio | 1.771 | 2.024 | 1.861 | 1.574 | met |
| d8_logic_cells (project) | the logic's cells after the flow's synthesis, eight lanes, before placement adds its buffers (design review D8) | logic, synthesised | <= 35000 cells | 60188 |  |  |  | pending: unmet: 60,188 cells after the flow's synthesis against the 35,000 aimed at (bench flow, local CI run of 6a752c5, 2026-12-23, with the overrange hit count in place of the push history; 61,964 in local CI run V of 8acfd61, 2026-12-22, eight lanes of 7,567 and the registers; one lane hardened and placed eight times). Three steps recorded in doc/failures.md (Logic): the overrange counters and push history out, 8,362 to 7,715 cells a lane by Yosys; time-outs as loaded down-counters and a serial midpoint multiply, 7,406; one update engine visiting the codes, 6,614. What stands in the way is listed there |
| weight_range (project) | coupling that the weight's code 63 cancels over the long channel's own, model on the measured blocks (architecture, xt_gm; design review D1) | model (blocks measured on the extracted front end) | >= 1.4 ratio | 2.025 | 2.484 | 2.201 | 1.947 | met |
| err_slicer_misses (project) | error slicers' decisions against the sign of (summer output - level), those outside a band around the level, transistor lane on the trained codes (design review D13) | transistors, front end extracted | <= 0 decisions | 1 | 9 | 13 | 2 | pending: unmet at every corner: 1 / 9 / 13 / 2 wrong judged error decisions (tt / slow / slow_cold / fast, bench lane, local CI run of 6a752c5, 2026-12-23; run Y 3 / 8 / 11 / 2, run X 0 / 9 / 10 / 1). The cause is known (design review D13, its cause: the threshold in place is 1.5-1.7 times the DAC's level); the network that mends it is not built yet. The kickback on the summer is not the cause: a slow_cold bisection of one half flips the error decision 40 mV below and 55-75 mV above the level whether the data slicer is clocked or held, with and without neutralisers (doc/failures.md, Slicer); the error slicer's own kick onto its threshold nodes is the next suspect |
| deser_function (project) | deser4 gives a known pattern and one marked error at the stated bits | schematic | >= 1 flag | 1 | 1 | 1 | 1 | met |
| deser_setup (project) | deser4 setup margin | schematic | >= 100 ps | 330.1 | 309.8 | 309.8 | 340.2 | met |
| deser_hold (project) | deser4 hold margin | schematic | >= 100 ps | 835.5 | 826.6 | 826.6 | 844.5 | met |
| deser_tcq_max (project) | ck200 to q and qe at deser4's pins, latest: the logic flow's maximum input delay | schematic | <= 380 ps | 268.7 | 379.7 | 365.6 | 194.9 | met |
| deser_tcq_min (project) | ck200 to q and qe at deser4's pins, earliest: the logic flow's minimum input delay | schematic | >= 169 ps | 235.9 | 334.3 | 325.4 | 169.4 | met |
| clkdiv_function (project) | clk_div divides by 2, 4, 8 after reset from both start states | schematic | >= 1 flag | 1 | 1 | 1 | 1 | met |
| r4_dly_step (project) | delay code stepped through segment boundaries with the clock running: no runt pulse on ck or ckb (under 0.25 of a period), no divider slip (design review R4) | schematic | >= 1 flag | 1 | 1 | 1 | 1 | met |
| slicer_tcq (project) | slicer clock to q, 10 mV input | schematic | <= 250 ps | 174.1 | 247.2 | 271.1 | 124.5 | pending: unmet at slow_cold: 271 ps against 250 ps (slow 247 ps met); the latch regenerates slowly at 1.14 V and -40 C; the DFE loop meets its 520 ps at every corner |
| slicer_kick (project) | slicers' kickback at the summer output, clock's 0 % to 20 ps after the sampling instant, worst case (design review D5) | schematic | <= 10 mV | 31.42 | 15.28 | 18.29 | 47.88 | pending: unmet: 31.4 / 15.3 / 18.3 / 47.9 mV (tt / slow / slow_cold / fast) against 10 mV, the slicers' kickback at the summer output from the clock's edge to 20 ps after the sampling instant (bench kick, local CI runs X and Y); dummy neutralisers on the slicer's input pair gave 10.1 / 7.6 / 9.5 / 12.6 mV but doubled each slicer's load on the summer (8.3 to 15.6 fF a side), which the summer's 90 ps time constant has no room for; not kept (doc/failures.md, Slicer) |
| slicer_hold (project) | slicer output held one clock period | schematic | >= 1 flag | 1 | 1 | 1 | 1 | met |
| thr_trim_monotonic (project) | thr_dac trim monotonic | schematic | >= 1 flag | 1 | 1 | 1 | 1 | met |
| thr_level_monotonic (project) | thr_dac level monotonic, both signs | schematic | >= 1 flag | 1 | 1 | 1 | 1 | met |
| dfe_loop (project) | odd clock edge through the odd data slicer to 90 % of the tap step at the even summer, 10 mV in (design review R6) | schematic | <= 520 ps | 326.8 | 433.5 | 451.5 | 256.6 | met |
| dfe_tap_step (project) | q at 50 % to 90 % of the tap step at the even summer, worse sign and edge (design review N3, R6) | schematic | <= 210 ps | 135.1 | 156.6 | 156.5 | 121.6 | met |
| trim_dac_monotonic (project) | thr_trim monotonic over 64 trim codes, DC | schematic | >= 1 flag | 1 | 1 | 1 | 1 | met |
| trim_dac_lsb_match (project) | thr_trim DC trim LSB against thr_dac's at level 0 | schematic | >= -3 and <= 3 % | 0.1669 | 0.253 | 0.31 | 0.221 | met |
| clock_duty (project) | ck and ckb high time against 625 ps through clk_rx, dly_line and clk_buf (clk_rx 8 ps plus dly_line 5 ps) | schematic | <= 13 ps | 3.09 | 9.2 | 8.665 | 5.315 | met |
| clock_skew (project) | ck against ckb crossing skew | schematic | <= 10 ps | 1.22 | 1.67 | 1.93 | 1.16 | met |
| r2_headroom_clk (project) | clk_rx's pad-facing pair and tail in saturation with the pad at its low and high level (design review R2) | schematic | >= 0 mV | 151.4 | 97.58 | 100.7 | 106.4 | met |
| clock_duty_rx_short (project) | clk_rx's own duty error on the short channel's clock lane (design review R6) | schematic | <= 8 ps | 5.55 | 10.72 | 9.315 | 6.71 | pending: unmet at slow (10.7 ps) and slow_cold (9.3 ps) against 8 ps with the bench sources (10.5 and 9.3 ps before them): clk_rx's own duty error on the short channel's larger clock swing; three tries in doc/failures.md; a complementary input stage or a duty-cycle corrector is the likely fix |
| clock_duty_rx_long (project) | clk_rx's own duty error on the long channel's clock lane (design review R6) | schematic | <= 8 ps | 0.3 | 4.685 | 2.045 | 2.5 | met |
| txmux_edge (project) | tx_mux2 output edge 10-90 % | schematic | <= 120 ps | 66.54 | 92.77 | 80.18 | 49.52 | met |
| txmux_function (project) | tx_mux2 carries the right bits | schematic | >= 1 flag | 1 | 1 | 1 | 1 | met |
| summer_cm_low (project) | summer output common mode, lowest over tap and weight codes 0 and 63 | schematic | >= 0.72 V | 0.7553 | 0.7487 | 0.7512 | 0.7556 | met |
| summer_cm_high (project) | summer output common mode, highest over tap and weight codes 0 and 63 | schematic | <= 0.78 V | 0.7636 | 0.7586 | 0.7566 | 0.7646 | met |
| summer_tau (project) | summer output time constant (design review R6) | schematic | <= 90 ps | 75.52 | 79.01 | 81.09 | 72.17 | met |
| summer_main (project) | summer differential output for a +-0.1 V input step | schematic | >= 150 mV | 172.6 | 159.6 | 182.1 | 177.1 | met |
| summer_gain_vs_weight (project) | summer main output for a +-0.1 V input step, weight code 63 against code 0, both xt_gm tails from idacs with k = 2, tap at code 0 (design review D4) | schematic | <= 5 % | 1.864 | 1.415 | 1.05 | 2.021 | met |
| idac_dnl (project) | idac differential non-linearity | schematic | <= 0.5 LSB | 2.008e-05 | 1.056e-05 | 5.985e-06 | 0.0003344 | met |
| idac_monotonic (project) | idac monotonic over 64 codes | schematic | >= 1 flag | 1 | 1 | 1 | 1 | met |
| tx_rout_up (project) | tx_drv pull-up output resistance, 50 ohm +-15 % | schematic | >= 42.5 and <= 57.5 ohm | 49.88 | 56.21 | 54.58 | 44.28 | met |
| tx_rout_dn (project) | tx_drv pull-down output resistance, 50 ohm +-15 % | schematic | >= 42.5 and <= 57.5 ohm | 49.91 | 56.41 | 53.94 | 45.17 | met |
| tx_rout_match (project) | tx_drv pull-up against pull-down | schematic | >= -5 and <= 5 % | 0.05582 | 0.3531 | 1.179 | 1.991 | met |
| term_r (project) | rx_term Thevenin resistance, 50 ohm +-15 % | schematic | >= 42.5 and <= 57.5 ohm | 49.86 | 55.34 | 54.24 | 44.94 | met |
| term_vmid (project) | vmid against vdd/2 | schematic | >= -10 and <= 10 mV | 0.000569 | 0.0005138 | 0.0005136 | 0.0006269 | met |
| bias_current (project) | bias_gen's mirrored current against 20 uA | schematic | >= -25 and <= 25 % | -1.153 | -6.3 | -2.475 | 4.292 | met |
| ctle_dc_gain (project) | ctle DC gain at the middle boost code | schematic | >= -3 and <= 3 dB | -1.715 | -2.353 | -1.597 | -1.38 | met |
| ctle_peaking (project) | ctle peaking at 800 MHz at the highest boost code (range 0-8 dB) | schematic | >= 8 dB | 8.513 | 8.74 | 8.958 | 8.27 | met |
| xt_shape_err (project) | xt_shape against the long channel's measured coupling x ctle over 50-800 MHz at the long mode's boost (design review N1, D2) | schematic | <= 10 % | 9.396 | 14.5 | 12.77 | 5.194 | pending: unmet at slow (14.5 %) and slow_cold (12.8 %) against 10 %, met at tt (9.4 %) and fast (5.2 %): the shaper against the long channel's measured coupling times the ctle (bench ctle_ac, schematic, signoff sim at four corners on the redesigned shaper); attempts in doc/failures.md (N1's three, the redesign and its two variants) |
| xt_shape_delay (project) | group delay of xt_shape over coupling x ctle, 400-800 MHz (design review R1, D2) | schematic | >= -10 and <= 10 ps | 21.96 | 36.8 | 29.73 | 9.676 | pending: unmet at tt (+22.0 ps), slow (+36.8 ps) and slow_cold (+29.7 ps) against 10 ps, met at fast (+9.7 ps): group delay of the shaper over coupling times ctle, 400-800 MHz (bench ctle_ac, schematic); the common-gate stage and its output node lag (doc/failures.md) |
| xt_tail_rout (project) | xt_shape's stage-2 tails, least output resistance with the pad at its low and high level (design review D1) | schematic | >= 100 kohm | 124.5 | 79.29 | 118 | 129.2 | pending: unmet at slow: 79.3 kohm against 100 (tt 124.5, slow_cold 118.0, fast 129.2; bench r2_headroom, schematic): the cascoded tails' bias sits 60 mV from vdd at slow; 1.5 x 240 um bottom devices met it (116 kohm) at the cost of the shape error (15.4 % at slow), doc/failures.md |
| r2_headroom (project) | every tail and input device of the pad-facing pairs in saturation, pad high and low (design review R2) | schematic | >= 0 mV | 60.26 | 21.45 | 9.755 | 11.78 | met |
| fe_summer_tau (project) | even and odd summer output time constant on the extracted front end (architecture budget 90 ps) | front end extracted | <= 90 ps | 97.37 | 102.3 | 104.8 | 92.46 | pending: unmet at every corner: 97.4 / 102.3 / 104.8 / 92.5 ps (tt / slow / slow_cold / fast) against 90 ps on the compact front end (local CI run Y, the same in the local CI run of 6a752c5, and the same in the local CI run of 6a752c5, 2026-12-23; run X 96.6 / 101.5 / 104.4 / 91.7; the strip drawn before 109.0 / 111.2 / 125.6 / 106.0): about 10 of each output's 20 fF is coupling inside the devices' own Metal1, and the summer's schematic tau is 75.5 ps at tt with R_L 1.3 kohm (doc/failures.md); layout attempts: three on the strip, three compact passes |
| fe_area (project) | area of the drawn front end (architecture budget 0.15 mm2) | front end drawn | <= 150000 um2 |  |  |  |  | pending: unmet: 0.242 mm2 against 0.15 mm2 (local CI run Y, the same in the local CI run of 6a752c5, and the same in the local CI run of 6a752c5, 2026-12-23; 0.257 with the weight DACs at four units a code, 0.408 as a strip): the rows alone take about 0.15 mm2 at this width with a channel a row; three compact passes (doc/failures.md) |
| fe_signal_wire (project) | worst wiring capacitance of a core signal net (ctp/n, xlp/n, xrp/n, sume_p/n, sumo_p/n; architecture budget 25 fF) | front end extracted | <= 25 fF | 25.22 |  |  |  | pending: unmet: 25.22 fF on ctp (ctn 25.20) against 25 fF (local CI run Y, the same in the local CI run of 6a752c5, weight DACs at two units a code); met at 24.65-24.75 fF with the DACs at four units in the second and third layout passes: the ctle's output tracks run past the shapers' output stages (doc/failures.md) |
<!-- end of results -->

Run of 6a752c5: `bash .ci/run` in a fresh clone beside a copy of the shared folder with an
empty HOME and CI=true, 2026-12-23 04:42:48 to 06:01:19, took 78.5 minutes on 8 cores that
it shared with three other simulation jobs (two and then one core), with no result shared
between benches. Unit tests passed; `signoff/frontend.toml` SIGNOFF OPEN (DRC clean, LVS
matched, its planted layout fault caught; fe_summer_tau, fe_area and fe_signal_wire open);
`signoff/dubxcan.toml` SIGNOFF OPEN, 64 of 74 rows met, each failing row on the open list,
faults 3 of 3 caught. The table above is that run's. The benches now drive the TX clock,
data and neighbours through real CMOS sources (`lane/bench_src.sp`), and the logic flags
overrange from a hit count over the final pass.

Run Y: `bash .ci/run` on commit 1d31bd1, 2026-12-22 18:15 to 19:10, in a fresh clone
beside a copy of the shared folder with an empty HOME and CI=true, took 55 minutes on 8
cores, with no result shared between benches. Unit tests passed; the drawn front end's own
run (`signoff/frontend.toml`) SIGNOFF OPEN (DRC clean, LVS matched, its planted layout
fault caught; fe_summer_tau, fe_area and fe_signal_wire open); `signoff/dubxcan.toml`
SIGNOFF FAIL on two items: the open list still held model_agreement, which that run met
at every corner (12.5 / 16.9 / 2.3 / 17.2 %), and the planted ctle fault gave no figure
because the model bench stopped when the patched lane trained its weight to code 63 (the
bench now notes an undefined weight range and prints its other figures). Both were mended
after it; run Z, the same `bash .ci/run` on 3201203 (2026-12-22 19:56 to 20:48, 52
minutes), gave SIGNOFF OPEN for both configurations with the three planted faults caught
and every figure of run Y.
With the front end extracted, the transistor lane carried 272 compared PRBS7 bits without
error at every corner, with an eye of 457 / 553 mV and 0.755 / 0.813 UI at slow /
slow_cold and 15.85 pJ/bit at tt. The logic's flow gave the same figures as run W.
Residual crosstalk (52-69 %, worse than run W's 38-56 % with the first-cut shaper), the
overrange flag at 1.1x, the shaper's shape at the slow corners, the slicers' kickback,
the error slicers' decisions, the summers' output time constant on the drawn block, the
block's area and the logic's size are open (`doc/extraction.md` says what the drawn block
moves). The crossed corners and the design review's runs are in `doc/crossed_corners.md`
and `doc/design_review.rst`; the datasheet is not written yet.

![eye at tt](doc/eye_tt.png)

`doc/eye_tt.png`: the even summer output at tt, folded on the even slicer's sampling
instants, from run Y's lane bench (the extracted front end). `doc/layout_frontend.png`: the
drawn front end, sub-blocks named, with its area and wiring from run Y's front-end run. `doc/training.png`: lane 3's codes while the logic
trains the model at tt, and `doc/bathtub.png`: the model's statistical eye (2 mV rms
noise, 2 ps rms jitter), both from the same lane bench (`make plots RUN=...`).
`doc/channel.png`: loss and crosstalk ratios of both channels (`python3 channel/fit.py --plot`).

## Set-up and the two commands

The project needs ngspice (45), Verilator (5), Icarus Verilog (13), OpenROAD, Yosys (with
read_slang) and KLayout with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off tool
**`signoff`** on PATH. `signoff` is the project's sign-off: `signoff run
signoff/dubxcan.toml` runs every check and row, and only a last line of **SIGNOFF PASS** is
signed off (SIGNOFF OPEN means that all that failed is on the open list, `signoff/pending`).

```
make lane     # the main job: draw and extract the front end, measure the blocks, train on the model, run the transistor lane at tt
make test     # the tests: unit tests, the open list, the front end's and the whole sign-off run (.ci/run calls this)
```

`make layout` draws the front end (`build/layout/rx_frontend.gds`, never committed),
extracts it with the sign-off tool (`signoff extract`, Magic, capacitance only) and merges
the extracted netlist's parallel fingers and folded resistor segments
(`build/extracted/rx_frontend_merged.spice`), which the lane, model and xtalk benches
simulate in place of the front end's schematic. `make lane` then measures the model's
parameters of the long channel from the transistor blocks at tt (`benches/measure.py`, in
the bench's own folder: the lane, xtalk and model benches each measure what they print and
build the model themselves, and share no result), trains the
eight lanes of the model with the logic in the loop, and runs the whole transistor lane on
lane 3's trained codes, its 272 compared bits as two simulations side by side; it prints
`errors`, `bits`, `eye_mv`, `eye_ui` (even summer output, the width at the data slicer's
fixed threshold), `energy_pj`, `model_error_pct` and the trained codes. Longer runs outside
CI: `make crossed` (the block benches at the crossed corners of `signoff/crossed.toml`;
results in `doc/crossed_corners.md`), `make r5` (the lane at slow with the TX supply 60 mV
below the RX's) and `make r8` (the lane 16 delay codes each side of the trained one, model
against transistors); their results are in `doc/design_review.rst`. `make flow` runs the
logic's flow alone (bench `flow`, in CI too): `dxc_lane` hardened once on ihp-sg13g2 at the
slow and fast Liberty with a 5 % derate, then `dubxcan_logic` with the lane placed eight
times, Metal2 to Metal5 filled over the whole GDS and checked by the platform's KLayout deck
(`sg13g2_minimal.lydrc`: widths, spaces and densities; not the kit's full deck); it prints
the worst setup and hold slack over both corners and both flows, the DRC markers, the
cells, area and power, and its own minutes.

## Layout of the repository
| path | what |
|---|---|
| `cells/` | one transistor block a file, named as its subcircuit (the architecture's table) |
| `lane/` | the levels above the cells (`rx_frontend`, `rx_half`, `lane_tx`/`lane_rx`, `clock_tx`/`clock_rx`): wiring only, apart from `bench_src.sp`, the lane benches' CMOS source for the TX clock and data (not a product cell) |
| `channel/` | `fit.py` and the two channels it generates (five coupled RLGC conductors and a clock conductor) |
| `rtl/` | the logic: one module a file, `dubxcan_logic` on top; constants and the modes' boost codes in `dubxcan_pkg.sv` |
| `model/` | the real-number model of eight lanes, its harness and runner, the link budget (`budget.py`) |
| `benches/` | plain ngspice decks for the blocks; `measure.py`, `model.py`, `lane.py`, `xtalk.py`, `logic.py`, `flow.py`, `dlystep.py`, `channel.py` |
| `flow/` | the logic through OpenROAD-flow-scripts on ihp-sg13g2: `run.sh`; the lane hardened once (`lane.mk`, `dxc_lane.sdc`, its grid and pins), then the whole logic with the lane placed eight times (`config.mk`, `dubxcan_logic.sdc`, `place_lanes.tcl`, `logic_pdn.tcl`); metal fill (`metal_fill.py`) |
| `layout/` | `rx_frontend.py`, the front end's layout script (KLayout, the kit's PCells); `merge_extracted.py`, which merges the extracted netlist's fingers and folded resistors; `plot_layout.py` |
| `signoff/` | the configuration (`dubxcan.toml`, `blocks.toml`), the drawn front end's own (`frontend.toml`), the locked limits (an unchanged copy), `crossed.toml` and `sweeps.toml` for runs outside CI, and `pending`, the open list |
| `tests/` | unit tests of the benches' and the model's code; `tests/cases/` the project's own inputs; `tests/faults/` the planted faults |
| `doc/` | interfaces, registers, the design review table, design failures, plots |
