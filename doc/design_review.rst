.. ============================================================================
.. design_review -- the project's review table: R, S, N and D findings
.. ============================================================================

===========================
dubxcan design review table
===========================

1. Scope
========

Every finding of the design review of the plan (dubxcan design review, R1 to R10), of
the second review of the plan (S1 to S3), of the review of the first transistor lane
(N1 to N4) and of the review of the drawn front end and the training (D1 to D14, those
answered so far), with its failing case, its severity, the fix or the reason for none, and
the test or run that answers it with what that run showed. Unless a row names another
run, its figures come from the sign-off runs named in section 6.

Sections 2 to 4 quote runs with the front end as a schematic, before it was drawn (N1
also quotes runs X and Y, on the drawn block); what
the drawn front end's extraction moves (residual crosstalk, model agreement, eye,
overrange) is in doc/extraction.md, and the open list holds the rows as they stand now.
Section 5 quotes runs on the extracted front end.

Severity: **high** breaks a binding row or training; **medium** costs margin that a row
or a budget counts; **low** costs a check, not a figure.

2. Review of the plan
=====================

The table below holds R1 to R10.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 22 20 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - what it showed
   * - R1
     - the crosstalk branch cannot match the coupling after the CTLE (29-47 % residual by
       hand at boost near 7)
     - high
     - xt_shape per neighbour copies the ctle's network at the same boost code, with a
       cap_cmim zero for the coupling's high-pass; xt_gm's idac tail sets the weight
     - bench ``xtalk`` (row xtalk_residual) at every corner at the trained weight; bench
       ``ctle_ac`` compares the branch with jf x ctle over 50-800 MHz (rows xt_shape_err,
       xt_shape_delay)
     - see N1
   * - R2
     - pad-facing pairs have no headroom (pad low 0.38 V at slow)
     - high
     - matched +0.3 V level shifts in ctle, xt_shape and clk_rx; the corner slow_cold
     - benches ``r2_headroom`` (ctle, xt_shape; pad at vmid +-0.27 vdd, the largest
       excursion either channel gives) and ``r2_clk`` (clk_rx on the real clock lane of
       both channels)
     - ctle and xt_shape at vmid +-0.27 vdd: worst margin 26.0 / 12.5 / -25.0 / 11.8 mV (tt / slow / slow_cold / fast, run B): met but at slow_cold, where xt_shape's first-stage tail is 25 mV out (open); the ctle alone 60 / 21 / 9.8 / 11.8 mV. clk_rx on the real clock lanes: 152 / 98 / 101 / 107 mV (run C): met
   * - R3
     - the error slicers cannot reach the data level
     - high
     - thr_dac: 6-bit signed trim and an 8-bit level with its own sign; full scale at
       least 1.3x the largest main cursor (N2)
     - bench ``slicer`` (full scale, both signs); bench ``model`` (row r3_level_reach:
       full scale over the highest level the model's lanes train to, both channels);
       the lane bench checks the error slicers against the level
     - level full scale +613 / +611 / +617 / +596 mV and -618 / -616 / -621 / -604 mV (run M); the model's lanes train the level to 111 / 108 / 135 codes at tt / slow / slow_cold (about 260 / 253 / 317 mV, run A) and to at most 150 codes at fast (row r3_level_reach 1.70, run E). The lane's error slicers: 0 of 62 and 0 of 61 judged decisions wrong at tt and slow, 7 of 58 at slow_cold (run A); 0 / 1 / 10 / 0 of 60 / 60 / 56 / 64 at tt / slow / slow_cold / fast (run M): open, not yet explained (N2)
   * - R4
     - training adapts before the clock phase is known; centring range; code jumps
     - high
     - lock acquisition before LMS; centring modulo one UI; the delay code one LSB a
       ck200 cycle; the checker blanked after each step; a final LMS pass
     - bench ``model`` (row r4_start_phases: lanes starting over two UI, both channels);
       bench ``dlystep`` (row r4_dly_step: the code stepped through the segment
       boundaries 15-16 and 31-32 with the clock running)
     - model: all eight lanes trained from start phases over two UI on both channels at fast (run E). dlystep: no runt and no divider slip at tt, slow, slow_cold and fast; a boundary step moves one ck edge by up to 181 / 273 / 267 / 121 ps for one cycle (shortest high or low time 472 / 396 / 426 / 508 ps; runs F and A)
   * - R5
     - front-end offsets lie outside every loop
     - high
     - calibration with the ctle input on vmid and the tap and weight tails at zero; the
       data threshold at the midpoint of +level and -level
     - bench ``model`` (row r5_skewed_training: slicer, ctle and pad offsets at their
       budget edges, both channels); ``make r5``: the transistor lane at slow with the
       TX supply 60 mV below the RX's
     - model: all eight lanes trained with offsets at their budget edges on both channels at fast (run E). ``make r5``: the transistor lane at slow with the TX supply 60 mV low, on the codes trained at the nominal supply: 0 errors in 280 bits, eye 395 mV and 0.79 UI (425 mV and 0.77 UI at the nominal supply, run A); the model, which does not see the drop, 23 % above the lane at the sampling instant (run G)
   * - R6
     - clock duty error and the DFE loop exceed their budget
     - high
     - clk_rx against its own RC-filtered mean; delay-line and clk_buf budgets; summer
       time constant at most 90 ps
     - benches ``duty`` (clock_duty, clock_skew), ``r2_clk`` (clk_rx's own duty error on
       both channels' clock), ``summer`` (summer_tau), ``dfe_loop`` (dfe_loop,
       dfe_tap_step, on clk_buf's real ck and ckb)
     - duty error 3.1 / 9.2 / 8.7 / 5.3 ps against 13 ps, skew 1.2-1.9 ps (run C); clk_rx's own duty error 0.3 / 3.9 / 1.9 / 2.4 ps on the long channel's clock and 5.5 / 10.5 / 9.3 / 6.8 ps on the short one's against 8 ps: open at slow and slow_cold (run C); DFE loop 313 / 416 / 439 / 245 ps against 520 ps, both tap signs, tap step 120-144 ps (run H); summer time constant 75 / 80 / 82 / 71 ps (run H)
   * - R7
     - the overrange flag cannot fire under sign-sign LMS
     - high
     - a code that keeps returning to its rail cannot settle, and the final pass's
       time-out sets the flag when its hit count (one up a hit, one down a window of eight
       updates without one, 0 to 7) is 4 or more; a lane that cannot lock at the start
       weight scans again at the rail, and a step-2 time-out there on a live lane sets
       the flag
     - bench ``model`` (row overrange_flag: coupling at 0.9x, 1.1x, 1.3x and 2x the
       weight's measured range); bench ``logic`` (overrange, overrange_near and
       overrange_far scenarios)
     - at fast: 0.9x no lane flagged; 1.3x every lane overrange at weight 63; 2x every lane flagged by time-outs (run E). Run A: the row met at tt, slow and fast; at slow_cold, at 0.9x the range (taken from a trained weight of only 10) one lane of eight timed out in centring: the row is open. At tt, 2x: every lane overrange at weight 63 after the rail scan (run I). Logic bench: 571 checks, 0 failures (run I). Open: on the short channel at coupling 4 lanes time out in steps 3 and 4 without the overrange bit (run I; no row asks for it)
   * - R8
     - the model has no clock path
     - high
     - the measuring bench takes the clock path from the TX clock to each slicer's
       sampling instant at every delay code, and the tap's settled fraction; both eyes
       on one phase reference
     - bench ``lane`` (row model_agreement at the trained code, every corner; the note
       on the model's sampling instant against the transistor lane's)
     - model agreement 13.4 / 10.1 / 0.6 % at tt / slow / slow_cold against 20 % (run A); 14.6 / 10.7 / 0.6 / 19.8 % at tt / slow / slow_cold / fast (run M: met, at fast with 0.2 % to spare); the model's sampling instant lies 16.8 / 18.1 / 27.2 ps from the transistor lane's (the lane bench's 20 ps time step puts its clock later; doc/failures.md). At three delay codes at tt (``make r8``, run K; the trained code 82 from run L): the model's eye height at the even summer output against the transistor lane's, both at the moved sampling instant: code 66 (-178 ps) 195.5 / 235.5 mV, 17.0 %; code 82 461.7 / 402.9 mV, 14.6 %; code 98 (+178 ps) 405.7 / 315.0 mV, 28.8 %: beyond 20 % on the eye's late side (open, cause not found; the lane's eye centre sat at +187 / -43 / -181 ps from its sampling instant). The lane carried 0 errors at all three codes. On the extracted front end with the lane bench at the clock's 10 ps step (run P of doc/extraction.md): the model's instant 7.3 / 12.9 / 8.8 / 0.5 ps before the lane's (13-25 at 20 ps), model agreement 17.4 / 23.6 / 9.0 / 23.0 % (open at slow and fast); the lane's eye has a notch at its sampling instant, the kickback of the two slicers on that summer output, which the model lacks (doc/failures.md)
   * - R9
     - the distant-term trim needs the next-but-one coupling's phase
     - medium
     - capacitive adjacent coupling, direct next-but-one at most 10 % of adjacent
     - bench ``channel`` prints ``fext2_phase_deg``
     - next-but-one term against the square of the adjacent one: -2.5 deg (long), +1.0
       deg (short), direct next-but-one 0.6 % and 0.27 % of adjacent (channel bench)
   * - R10
     - a noiseless lane bench hides an eye that silicon would close
     - medium
     - design for at least 70 mV noiseless at slow; noise, jitter and trim residual in
       the statistical eye
     - bench ``model`` (stretch row eye_width_1e12: 2 mV rms noise, 2 ps rms jitter, a
       half trim LSB of residual, BER 1e-12); ``python3 model/budget.py`` prints the
       margin table
     - eye width at 1e-12 0.848 / 0.840 / 0.824 UI at tt / slow / fast (runs J and E) against 0.2 UI

3. Second review of the plan
============================

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - id
     - case
     - severity
     - fix
     - test or run, and what it showed
   * - S1
     - thr_dac's level is unsigned: no -level on zeros, and a wrong data-threshold midpoint
     - high
     - thr_dac's sign input ``ls`` after ``l0``; the logic drives ``lvl_se``/``lvl_so``
       and moves each data threshold to the midpoint of the two levels
     - bench ``slicer`` checks both signs at transistor level (level monotonic in both);
       the logic bench checks trims within three codes of the offsets after the
       midpoint is added (scenario offsets)
   * - S2
     - which data bit the decimated error bit belongs to
     - medium
     - stated in cells/deser4.sp: qe with q0's bit
     - bench ``deser`` (deser_function) at every corner; the lane bench reads qee and qoe
       against the summer voltage at q0's sampling instant (err_slicer_misses)
   * - S3
     - the final LMS pass adapts against a level trained at the eye's edge
     - medium
     - the final pass re-tracks the levels and thresholds at the final delay code first,
       then adapts tap and weight with level tracking running (rtl/dxc_lane_train.sv)
     - bench ``logic`` (every trained scenario ends through the final pass); bench
       ``model`` at every corner

4. Review of the first transistor lane
======================================

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 23 18 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - what it showed
   * - N1
     - xt_shape's second-stage zero is not at DC: residual floors at 36 % (slow_cold)
       and 26 % (fast)
     - high
     - closed by D1 and D2: three redesigns (doc/failures.md, "CTLE and crosstalk
       shaper") moved the zero to about 10 MHz with 90-130 ps of delay; the review of the
       drawn front end found the cause (the tails' 6.4 kohm) and the target (the measured
       coupling), and the shaper was redrawn with a series capacitor into a common-gate
       stage, the zero at DC
     - rows xt_shape_err and xt_shape_delay (bench ``ctle_ac``); xtalk_residual (bench
       ``xtalk``) at every corner at the trained weight; run X
     - before: shape error 209 / 157 / 219 / 274 % against a pure derivative, delay +32 /
       +57 / +33 / +4.7 ps (run B), residual 22.4 / 27.9 / 42.6 / 27.0 % on the schematic
       (runs A and M). After: shape error 9.4 / 14.5 / 12.8 / 5.2 % against the measured
       coupling, delay +22.0 / +36.8 / +29.7 / +9.7 ps, the zero at DC; residual 35.7 % at
       tt on the schematic, 72-77 % (run X) and 52-69 % (run Y) on the drawn block.
       Closed here; the rows stay open under D1, D2 and D6
   * - N2
     - the level reaches 249-402 mV against cursors of 286-416 mV; the search clipped the
       code silently
     - high
     - thr_dac's level full scale about 600 mV in both signs at every corner,
       referenced to the summer's output CM; the lane bench fails on a clipped level
     - bench ``slicer`` (level_fs_mv, level_fs_neg_mv); row r3_level_reach (model);
       lane bench's error-slicer check
     - as R3: the level is never clipped (at most 150 of 255 codes); the lane bench fails on a clipped code. The error slicers at slow_cold (run A, 7 of 58 judged decisions wrong): the odd slicer's five misses are all ones 20-70 mV below its level (317.6 mV) that it still called above, four of them right after a zero; the even slicer's two include a zero at -301 mV called above. Read again from that run's waveforms (a script over its lane.raw): moving the read instant by +-40 ps or by one decision of the same half does not remove them, so neither the bench's instant nor the word alignment explains them; the latch at slow_cold, slow to regenerate (slicer_tcq 271 ps, open), is the suspect. Open
   * - N3
     - the DFE tap is never used; at fast h1 is -15 mV and the tap only subtracts
     - high
     - dfe_tap with a sign input ``s``: two crossed pairs, the sign selects the tail; the
       logic trains a signed tap (+-63); a tap near 0 because h1 is small is not
       overrange
     - bench ``dfe_loop`` on clk_buf's real ck and ckb, both signs; lane bench on the
       trained tap at every corner
     - the logic trains the tap to -9 / -7 / -13 / -13 codes (tt / slow / slow_cold / fast, sign 1: h1 is negative at boost 5) and the transistor lane runs error-free on it, 272 bits at every corner (run M); dfe_loop met for both signs on clk_buf's ck and ckb (run H)
   * - N4
     - the lane was signed at per-corner boost codes the logic cannot set
     - high
     - one boost code per mode in rtl/dubxcan_pkg.sv (long 5, short 1), set by the mode
       register; every bench reads it from there
     - lane, xtalk and model benches at every corner at the mode's code
     - the benches ran at boost 5 (long) and 1 (short) at every corner: lane, xtalk and model benches at every corner of runs A and M

5. Review of the drawn front end and the training
=================================================

The table below holds the findings of that review answered so far, in the order of the
review's own list.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 23 18 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - what it showed
   * - D1
     - xt_shape's stage-2 tails had 6.4 kohm of output resistance, so its zero sat at
       50-100 MHz; the best any weight could reach was 19-25 %
     - high
     - xt_shape redrawn: stage 1 the ctle's devices at its sizes, then a series cap_cmim
       into a common-gate stage with cascoded tails, so the zero is at DC whatever the
       tails do; the weight DACs at two units a code once the range came out three times
       the coupling (doc/failures.md)
     - rows xt_tail_rout and r2_headroom (bench ``r2_headroom``), weight_range (bench
       ``model``), xtalk_residual (bench ``xtalk``) at every corner; run X, run Y
     - tails 124.5 / 79.3 / 118.0 / 129.2 kohm (tt / slow / slow_cold / fast; slow open),
       r2_headroom met at every corner (9.8 mV at slow_cold, was -25); weight range
       3.0-3.2 with four units a code (run X), 1.9-2.4 with two (model bench at slow and
       fast), 1.94 / 2.41 / 2.24 / 1.90 with two (run Y); residual on the schematic front
       end 35.7 % at tt at the trained weight (about 30 % at the best); on the drawn front
       end 72-77 % (run X) and 63.3 / 69.0 / 52.1 / 59.4 % (run Y), worse than the first
       cut's 38-56 % (run W): open, see D6
   * - D2
     - the shape was judged against a pure derivative times the ctle; the coupling has a
       pole near 1 GHz and lags 33 degrees
     - high
     - the shape row compares with the long channel's coupling (receiver pad over
       receiver pad with drivers, pads and terminations) times the ctle; one pole of the
       series cap against stage 1's load and the common gate's 1/gm
     - rows xt_shape_err and xt_shape_delay (bench ``ctle_ac``) at every corner; run X
     - shape error 9.40 / 14.50 / 12.77 / 5.19 %, delay +22.0 / +36.8 / +29.7 / +9.7 ps:
       met at tt and fast, open at slow and slow_cold (was 157-274 % against a pure
       derivative); two variants and the cause in doc/failures.md
   * - D3
     - the xtalk bench set no initial state on tx_mux2's latches: the victim's pad started
       high, fell at about 2.5 ns, and its settling ran into the window
     - high
     - tx_mux2's latches start holding the victim's first bits (``.ic`` from the front
       end's deck, benches/lanelib.py), so the pad is still from time zero; the bench
       prints the victim's driver pad's peak-to-peak in its window
       (``victim_tx_pad_p2p_mv``; its receiver pad carries the neighbours' crosstalk)
     - bench ``xtalk`` at the four corners (``signoff sim``, 2026-12-22 07:25, the tree
       committed as 40ebc20) and run W; row xtalk_residual
     - the victim's pad at 0.400 V from time zero at tt (was a fall from high at about
       2.5 ns); in the window it moves 153.6 / 142.9 / 144.5 / 162.5 mV (tt / slow /
       slow_cold / fast), the neighbours' crosstalk on it. Residual crosstalk at the trained
       weight 42.1 / 56.4 / 48.4 / 38.4 % (the same in run W) against 53.1 / 62.4 / 58.3 / 52.6 % in run V:
       still open (the canceller's shape, D1 and D2)
   * - D4
     - the summer's main gain fell 35-43 % from weight code 0 to 63, and the model scaled
       that loss with the coupling
     - high
     - the xt_gm pairs drain into the summer's own cascode nodes, whose current the CM
       loop holds at every code; fixed sources feed the outputs; R_L 1.3 kohm. The model
       takes the main path's gain against the weight apart from the canceller's share;
       the overrange runs add 1.1x and take the range from two couplings
     - row summer_gain_vs_weight (bench ``summer``), row overrange_flag (bench ``model``)
       at every corner; run X, run Y
     - main gain change 2.8 / 1.8 / 1.5 / 3.0 % with four units a code, 1.1-2.0 % with two
       (was 35-43 %); the model's main gain at code 63 0.98 of code 0 at fast (run X, was
       0.60 at tt before the summer's mend); 0.9x, 1.3x and 2x behave, but at 1.1x only
       some lanes at code 63 flag: overrange_flag 0 at every corner (runs X and Y), open
   * - D5
     - the slicers' kickback notched the eye at the sampling instant; the model lacked it
     - high
     - the model carries the kick measured with clocked slicers at each corner (a part
       that does not follow the decisions and one that does); bench kick measures it on
       one half; neutralisers on the slicer's input pair tried and not kept (they double
       its load on the summer)
     - row slicer_kick (bench ``kick``), row model_agreement (bench ``lane``) at every
       corner; run X, run Y
     - kick 31.4 / 15.3 / 18.3 / 47.9 mV against 10 (run X), 10.1 / 7.6 / 9.5 / 12.6 mV
       with the neutralisers; model agreement 18.7 / 21.7 / 12.0 / 20.7 % (run X, four
       units a code), 12.5 / 16.9 / 2.3 / 17.2 % (run Y): met at every corner
   * - D6
     - the drawn front end was a 1.75 mm strip with 86-123 fF on its signal nets
     - high
     - a compact floor plan: the signal core in the middle, the DACs on the rim, drains and
       sources strapped to one drop a piece, signal tracks shared and spaced, the
       shapers' level shifts beside their pairs; the wiring printed by bench fe_wire
     - rows fe_summer_tau, fe_signal_wire and fe_area (``signoff/frontend.toml``) at
       every corner; run X, run Y
     - the core's signal nets 16.5-25.2 fF (were 46-123), fe_summer_tau 92.5-104.8 ps
       (run Y; was 106-126), 0.242 mm2 (was 0.408): all three open; on the drawn block the
       canceller lags the schematic's by 13, 7 and 8 degrees at 800 MHz in its three
       stages (doc/failures.md)
   * - D7
     - the lane, xtalk and model benches of a corner read one pickled measurement and one
       Verilator build under build/cache; in run P the lane bench at fast printed figures
       measured in the xtalk bench's folder, and the planted faults' copies carried the
       clean run's pickles
     - high
     - no cache: each bench measures the blocks and builds the model in its own folder
       (benches/measure.py, model/run.py); the lane and xtalk benches measure the long
       channel alone, the model bench both
     - run Q, the whole ``.ci/run`` without the cache
     - run Q: every row as in run P (model agreement 17.4 / 23.6 / 9.0 / 23.0 %, residual
       crosstalk 48.2 / 62.4 / 56.3 / 54.2 %), the three planted faults caught in their own
       copies, the whole ``.ci/run`` 47 minutes; each lane and xtalk bench spent 3-5 minutes
       on its own measurement and model build
   * - D8
     - the logic was about 8,400 cells a lane (69,600 for eight lanes, Yosys with the
       typical Liberty); one lane did not finish detailed routing in 31 minutes
     - high
     - overrange as design review R7 words it (a code at its rail, pushing, when the final
       pass times out) in place of the 256-update counters; the time-outs as down-counters
       loaded at each step's entry; the level midpoint as a serial multiply; one update
       engine that visits a lane's codes in use in turn; the code loads from a two-bit kind
     - Yosys on rtl/ (hierarchical, typical Liberty), the logic bench, bench ``model`` at
       every corner; bench ``flow`` (the lane hardened once and placed eight times) with
       its rows and row d8_logic_cells, runs U and V
     - 55,634 cells (6,614 a lane) and 8,696 flip-flops by Yosys against the 35,000 aimed
       at; 61,964 cells (7,567 a lane) and 8,662 flip-flops after the flow's own synthesis
       (run U): not met, on the open list (doc/failures.md, "Logic", says what stands in
       the way). The logic bench passes (every case); training on the model 64.6 / 68.0 /
       72.3 / 57.6 us long and 56.0 / 65.0 / 57.4 / 66.4 us short (tt / slow / slow_cold /
       fast, run T) against 100 us. The flow in CI: the lane routes in about 6 minutes,
       the whole flow about 23 (run U); routed, every path closes (setup +0.108 ns, hold
       +0.071 ns over slow and fast, no DRC marker); before routing the lane's worst
       setup slack is 0.32 ns against the 1 ns asked: open
   * - D9
     - the deserialiser's words reached the logic with one 1.5 ns input delay for min and
       max, while deser4 changes them just after the ck200 edge that the logic's flops see
       about 1 ns later through their tree (0.98 ns insertion at slow in the review's
       one-lane run): a hold race the SDC hid
     - high
     - the words' input delays from deser4's measured clock-to-output, -max 0.380 ns
       (slow) and -min 0.169 ns (fast), counted from the ck200 pin where deser4 takes its
       edge, so the flow's hold repair sees the race; the other ports budgeted from the
       registers' mean clock arrival; the crossings bounded by ``set_max_delay
       -ignore_clock_latency`` with no hold check; a driving cell and a load on every port
       (flow/dxc_lane.sdc, flow/dubxcan_logic.sdc)
     - rows flow_hold_slack and flow_setup_slack (bench ``flow``); rows deser_tcq_max and
       deser_tcq_min (bench ``deser``) hold the measured clock-to-output to the SDC's
       numbers at every corner; runs U and V
     - worst hold slack +0.071 ns over slow and fast (the lanes' own +0.092 ns), the same
       in runs U and V; deser4's clock-to-output 235.9-268.7 / 334.3-379.7 / 325.4-365.6 /
       169.4-194.9 ps (tt / slow / slow_cold / fast, run V) inside the SDC's 169-380 ps, the
       fast minimum by 0.4 ps. Met
   * - D10
     - CI spent 95 to 101 minutes of its 120 before the flow was in it (run P: 713 CPU
       minutes); the cache's removal adds a measurement and a model build to every lane,
       xtalk and model bench
     - high
     - CI at most 75 minutes on 8 cores without the flow; thr_trim, a trim-only DAC, for
       the data slicers (49 MOSFETs against thr_dac's 149); block benches listed longest
       first
     - run R, the whole ``.ci/run`` in a fresh clone, its time in the README
     - run R: the whole ``.ci/run`` took 42 minutes and 293 CPU minutes on 8 cores, SIGNOFF
       OPEN with every failing row on the open list; thr_trim took the offset bench from 54
       to 40 CPU minutes and the lane from 3.7-4.2 to 3.4-3.8 CPU s a bit, every row as
       before or better but slicer_offset, 2.48 / 2.48 / 3.61 / 2.77 mV against 1.83 /
       2.11 / 3.89 / 2.77 on other mismatch draws, with the same spread (limit 10 mV). Met.
       With the flow in it (run V) the whole ``.ci/run`` took 58 minutes
   * - D13
     - the error slicers disagreed with their level in about a fifth of judged decisions at
       the slow corners
     - high
     - not mended: the kick on the summer is not the cause (a bisection at slow_cold flips
       the decision 40 mV below and 55-75 mV above the level, data slicer clocked or
       held, neutralisers or none); the error slicer's own kick onto its threshold nodes
       is the next suspect
     - row err_slicer_misses (bench ``lane``) at every corner; run X, run Y
     - 0 / 9 / 10 / 1 wrong judged decisions (tt / slow / slow_cold / fast, run X), 3 / 8 /
       11 / 2 (run Y): open
   * - D14
     - centring ran before the final pass moved tap and weight; the instant sat 0.1 UI
       before the eye's middle
     - medium
     - a provisional centre at the start codes right after lock, LMS there, then centring
       and the final pass; a lane locked only at the weight's rail keeps the old order
     - row d14_instant_offset (bench ``model``): the trained instant against the 1e-12
       eye's middle, worst lane of both channels, at most 0.05 UI
     - 0.020 / 0.012 / 0.024 / 0.012 UI (tt / slow / slow_cold / fast, run T), 0.092-0.104
       UI at tt before the fix. Met

6. The runs
===========

The figures above come from these runs, on 2026-12-20 to 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 6 60 34

   * - run
     - command
     - on what
   * - A
     - ``bash .ci/run`` in a fresh clone beside a copy of the shared folder, empty HOME,
       CI=true (the whole sign-off; benches lane and xtalk read from it)
     - commit 873889d
   * - B
     - ``signoff sim signoff/dubxcan.toml r2_headroom ctle_ac --corner C``, each corner
     - the ctle and xt_shape as committed (ctle's last edit before 873889d)
   * - C
     - ``signoff sim signoff/dubxcan.toml r2_clk duty delay --corner C``, each corner
     - clk_rx as committed
   * - D
     - ``signoff sim signoff/dubxcan.toml slicer --corner C``, each corner
     - thr_dac and slicer before their last edit (18:10); not re-run after it
   * - E
     - ``signoff sim signoff/dubxcan.toml model --corner fast``
     - the cells before the last clk_rx and slicer edits
   * - F
     - the ``dlystep`` bench at tt, slow_cold and fast
     - dly_line, clk_buf, clk_div as committed
   * - G
     - ``make r5`` (``signoff sim signoff/sweeps.toml lane_r5 --corner slow``)
     - commit f1f6dec with the measuring bench's cache (the lane bench before its two segments)
   * - H
     - ``signoff sim signoff/dubxcan.toml dfe_loop summer --corner C``, each corner
     - dfe_tap as committed, slicer before its last edit
   * - I
     - ``signoff sim signoff/dubxcan.toml logic``; ``model/run.py`` on the parameters that
       run E's bench measured at tt
     - the logic as committed
   * - J
     - ``signoff sim signoff/dubxcan.toml model --corner tt`` and ``--corner slow``
     - the cells before the clk_rx, slicer and xt_shape commits
   * - K
     - ``make r8`` (``signoff sim signoff/sweeps.toml lane_r8m lane_r8p --corner tt``)
     - commit f1f6dec with the measuring bench's cache (the lane bench before its two segments)
   * - L
     - ``signoff sim signoff/dubxcan.toml lane --corner tt`` (the lane in two segments)
     - commit f1f6dec with the measuring bench's cache and the two-segment lane bench
   * - M
     - ``bash .ci/run`` in a fresh clone beside a copy of the shared folder, empty HOME,
       CI=true, 2026-12-21 from 01:44 (the whole sign-off; the lane's figures read from it)
     - commit fea6956
   * - P
     - ``bash .ci/run`` in a fresh clone beside a copy of the shared folder, empty HOME,
       CI=true, 2026-12-21 13:08-14:50 (the measuring bench's cache in use)
     - commit 2f50884
   * - Q
     - ``bash .ci/run`` as run P, 2026-12-21 21:59-22:46, with no cache
     - commit 689ecbe
   * - R
     - ``bash .ci/run`` as run P, 2026-12-21 23:38 to 2026-12-22 00:21
     - commit db7379e
   * - T
     - ``bash .ci/run`` as run P, 2026-12-22 01:23-02:30, beside flow runs that took four
       more cores (its 67 minutes are not the CI's own time)
     - commit 0ed46c0
   * - U
     - ``python3 benches/flow.py`` alone, NUM_CORES=4, 2026-12-22 05:54-06:17 (the flow
       bench as CI runs it, outside the sign-off tool)
     - the tree committed as bb478e1, its flow/run.sh before the TMPDIR line
   * - V
     - ``bash .ci/run`` as run P, 2026-12-22 06:20-07:18
     - commit 8acfd61 (its flow variables those of run U's, by ORFS's ``make vars``)
   * - W
     - ``bash .ci/run`` as run P, 2026-12-22 07:30-08:23
     - commit 40ebc20
   * - X
     - ``bash .ci/run`` as run P, 2026-12-22 17:09, stopped at 18:12 after its rows
       (SIGNOFF FAIL on rows r4_start_phases, r5_skewed_training and overrange_flag)
     - commit a4683a0
   * - Y
     - ``bash .ci/run`` as run P, 2026-12-22 18:15-19:10 (SIGNOFF FAIL on the open list's
       model_agreement row, which the run met, and on the planted ctle fault, which gave
       no figure; both mended after it)
     - commit 1d31bd1
   * - Z
     - ``bash .ci/run`` as run P, 2026-12-22 19:56-20:48, SIGNOFF OPEN for both
       configurations, faults 3 of 3, the rows' figures those of run Y
     - commit 3201203
