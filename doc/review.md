# Review table

The design review of the plan (dubxcan design review, findings R1 to R10) and the cases of
the second review of the plan (S1 to S3 below), each with the test or run that answers it,
what that run showed, or "not yet run" and why. Figures come from the sign-off run of 2026-12-19 (`signoff run signoff/dubxcan.toml`, CI's own command, on a fresh clone), bench by bench, unless another run is named.

| id | finding | test or run | what it showed |
|---|---|---|---|
| R1 | crosstalk branch cannot match the coupling after the CTLE | xt_shape built as the fix (ctle's network at the same boost code, cap_cmim zero at DC, fixed bias) and xt_gm with the idac tail as weight; bench `xtalk` (row xtalk_residual) at every corner at the boost code in use; bench `ctle_ac` gives the shaper's group delay against the ctle's (row xt_shape_delay) | residual at the best searched weight 24.3 / 20.8 / 36.2 / 26.4 % (tt / slow / slow_cold / fast; zero-weight peak-to-peak 355 mV at tt), row 25 %: met at tt and slow, open at slow_cold and fast. Delay match +6.5 / +33.3 / +8.8 / -19.3 ps against 10 ps: open. The AC comparison of the branch against ctle x coupling is not yet run (open list). |
| R2 | pad-facing input pairs have no headroom | level shifts built into ctle and xt_shape (matched shift, gain 0.71) and clk_rx (AC coupling onto 0.7 vdd); benches `r2_headroom` (ctle, xt_shape) and `r2_clk` (clk_rx) at all four corners, pad at vmid -0.2 V and +0.2 V | ctle and xt_shape: worst Vds - Vdsat 91 / 68 / 30 / 122 mV (tt / slow / slow_cold / fast): every tail and input device in saturation. clk_rx: its tail leaves saturation at the pad's low level, -41 / -101 / -75 / +15 mV: open (row r2_headroom_clk). A try with half-density tails moved the fault to the input pair at tt and fast (not kept). |
| R3 | error slicers cannot reach the data level | thr_dac split into a 6-bit signed trim and an 8-bit level with its own sign; bench `slicer` gives both LSBs and the level's full scale in both signs at every corner | level full scale +337 / +266 / +249 / +402 mV and -339 / -261 / -248 / -410 mV (tt / slow / slow_cold / fast); trim LSB 1.53 / 1.21 / 1.14 / 1.69 mV. The main cursor at the summer output that the lane's search measured at tt is 357 mV at boost 7 (the sign-off run's lane bench at tt), above the level's 337 mV reach at tt; the cursor was not printed at the other corners, so whether the level reaches it there, or at the boost the training will choose, is not yet shown (a finding for the level DAC's range, open with R3); the model's dLev trace is not built (open list). |
| R4 | training adapts before the clock phase is known | the 7-bit delay line with thermometer segments (bench `delay`, rows delay_range_fast and delay_step_slow) | range 952 ps at fast (row 625 ps, design 940 ps); largest step 21.4 ps at slow and 19.6 ps at slow_cold (row 30 ps); monotonic. The training order, lock acquisition and the model's spread of start phases are not built (open list); no transistor run yet steps the code through a segment boundary with the clock running. |
| R5 | front-end offsets lie outside every loop | ctle's `cal` shorts its input to vmid at the level shift; thr_dac's level sign lets the error slicers track -level on zeros | built in the cells; no run yet: the calibration and the midpoint tracking are training steps (logic and model not built; open list). |
| R6 | clock duty error and the DFE loop exceed their budget | clk_rx against the pad's own mean; benches `duty` (rows clock_duty, clock_skew) and `dfe_loop` (row dfe_loop) | duty error at ck and ckb through clk_rx, dly_line and clk_buf 2.5 / 4.1 / 5.2 / 4.4 ps (tt / slow / slow_cold / fast) against 13 ps; skew 1.2-1.9 ps against 10 ps. DFE loop from the odd clock edge to 90 % of the tap step at the even summer, 10 mV in: 321 / 420 / 454 / 253 ps against 520 ps. The slicer's own t_cq is 284 ps at slow and 318 ps at slow_cold against its 250 ps line (row slicer_tcq, open). |
| R7 | the overrange flag cannot fire under sign-sign LMS | not yet run: the logic and the model are not built (open list) | |
| R8 | the model has no clock path | not yet run: the model is not built (open list). `benches/codesearch.py` already measures the clock-to-slicer phase per corner from the transistor clock path, which the model will take | |
| R9 | the distant-term trim needs the next-but-one coupling's phase | channel fit with capacitive adjacent coupling and direct next-but-one at 0.6 % (long) and 0.27 % (short) of adjacent; bench `channel` prints `fext2_phase_deg` | next-but-one term against the square of the adjacent one: -2.5 deg (long), +1.0 deg (short): `signoff sim signoff/dubxcan.toml channel` |
| R10 | a noiseless lane bench hides an eye that silicon would close | not yet run: the statistical eye (model/budget.py) is not built (open list); the lane bench has neither noise nor mismatch | |

## Cases of the second review of the plan

The second review (read from the plan and the specification; nothing simulated there)
raised three cases. Each is entered here briefly, in the project's own words, with what
answers it.

| id | case | status | answer |
|---|---|---|---|
| S1 | thr_dac's level is unsigned, so the error slicers cannot reach -level on zeros, and the data threshold's midpoint comes out wrong | fixed in the cell; logic not built | thr_dac has a sign input `ls` after `l0`: it makes the level negative and leaves the trim's sign (cells/thr_dac.sp). Bench `slicer` checks both polarities at transistor level (level_fs_mv and level_fs_neg_mv, level monotonic in both signs). The RTL that drives `ls` is not built (open list). |
| S2 | nothing says which data bit the decimated error bit belongs to | fixed | cells/deser4.sp states it: q3 is the oldest bit, q0 the newest, qe is the error decision of the same sampling edge as q0's bit; for the even half d(k-1) is the odd word's q1, for the odd half the even word's q0. Bench `deser` checks a known pattern with one marked error on the transistor deser4 at every corner (row deser_function). |
| S3 | the final LMS pass adapts tap and weight against an error level trained at the eye's edge | not built yet | a rule for the training logic, on the open list: in the final pass, re-track the error levels and the data threshold at the final delay code first, then adapt tap and weight with level tracking still running. |
