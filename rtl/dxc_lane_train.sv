// ============================================================================
// dxc_lane_train -- one lane's training sequencer and its codes
// ============================================================================
// Steps (dubxcan architecture, "Logic"): 1 offset calibration, 2 lock and
// alignment, 3 LMS, 4 clock-delay centring, 5 final pass. Each step has its own
// time-out. A calibration failure, a lane that never locks, or a lane that cannot
// re-lock after centring stops; the other lanes go on. Step 3 runs at the lock phase,
// which may be an eye edge (design review R4): a lane that loses lock there goes back
// to step 2, and a code at its rail there is recorded, not flagged. A lock scan that
// covers the whole delay range at the start weight without lock goes on at the weight's
// rail, the error slicers at half the start level; a step-2 time-out there on a lane
// whose decisions show a signal is overrange (R7). A dead lane's slicers see only its
// offsets and noise, well inside half the level: it keeps the time-out alone.
module dxc_lane_train (
  input  logic               clk,
  input  logic               rst_n,
  // ---- configuration (registers) ----------------------------------------------------
  input  logic               mode,
  input  logic [3:0]         dly_step,
  input  logic [7:0]         ratio,      // level LSB over trim LSB, U2.6
  input  logic [6:0]         ui_codes,   // one UI in delay codes, when one closure is seen
  input  logic [99:0]        to_all,     // time-out of step s at [20*(s-1) +: 20]
  input  logic               start,
  input  logic               has_nb,     // the lane has a neighbour (weight adapts)
  input  logic [5:0]         wgt,        // the weight code as the LMS holds it
  // ---- register writes --------------------------------------------------------------
  input  logic               wr_codes,
  input  logic               wr_trims,
  input  logic [6:0]         wdly,
  input  logic [23:0]        wtrims,     // {eo, do, ee, de}
  // ---- the lane ---------------------------------------------------------------------
  input  logic               wvalid,
  input  logic [19:0]        word,
  input  logic               settled,    // codes applied and blanking over
  input  logic               locked,
  input  logic               clean0,
  input  logic               clean1,
  // ---- LMS state --------------------------------------------------------------------
  input  logic [7:0]         lv_p,
  input  logic [7:0]         lv_n,
  input  logic               near_t,
  input  logic               near_w,
  input  logic               near_lp,
  input  logic               near_ln,
  input  logic               conv_t,
  input  logic               conv_w,
  input  logic               conv_lp,
  input  logic               conv_ln,
  input  logic               rail_t,
  input  logic               rail_w,
  input  logic               rail_l,
  // ---- codes ------------------------------------------------------------------------
  output logic               cal,
  output logic [5:0]         trim_de,
  output logic [5:0]         trim_ee,
  output logic [5:0]         trim_do,
  output logic [5:0]         trim_eo,
  output logic [6:0]         dly,
  output logic [7:0]         lvl,
  output logic               lvl_s,
  // ---- LMS control ------------------------------------------------------------------
  output logic               run,
  output logic               en_lvl,
  output logic               en_tw,
  output logic               phase,
  output logic               lms_clear,
  output logic               load_tw,
  output logic signed [6:0]  tap_ld,
  output logic [5:0]         wgt_ld,
  output logic               load_lvl,
  output logic [7:0]         lvp_ld,
  output logic [7:0]         lvn_ld,
  // ---- checker ----------------------------------------------------------------------
  output logic               acq,
  output logic               clr_cnt,
  // ---- status -----------------------------------------------------------------------
  output logic [2:0]         step,       // 0 idle, 1..5, 6 done, 7 stopped
  output logic [4:0]         to_flag,
  output logic               ovr,        // overrange, final pass (design review R7, N3)
  output logic               rail3,      // a code at its rail when step 3 ended (information)
  output logic               cal_fail,
  output logic               lvl_ovr,
  output logic               ovr_src_w,
  output logic               ovr_src_t,
  output logic               finished,
  output logic [5:0]         cal_de,
  output logic [5:0]         cal_do
);

  import dubxcan_pkg::*;

  typedef enum logic [4:0] {
    S_IDLE, S_C_SET, S_C_WAIT, S_C_CNT, S_C_DEC,
    S_L_WAIT, S_L_OBS,
    S_M_WAIT, S_M_RUN,
    S_K_INIT, S_P_WAIT, S_P_OBS, S_P_EVAL, S_K_PICK, S_K_MID, S_K_CTR, S_R_WAIT, S_R_OBS,
    S_DONE, S_STOP
  } state_t;

  // probes of step 4
  localparam logic [2:0] K_COARSE = 3'd0;   // the whole range at step ks from kofs
  localparam logic [2:0] K_LEFT   = 3'd1;   // an open run's left edge, walking down
  localparam logic [2:0] K_RIGHT  = 3'd2;   // its right edge, walking up
  localparam logic [2:0] K_CLO    = 3'd3;   // a closure's low end, walking down
  localparam logic [2:0] K_CHI    = 3'd4;   // its high end, walking up

  state_t      st;
  logic [19:0] tleft, to_cur;
  logic        tload, tout;
  logic [6:0]  wcnt;
  logic        sub;                      // step 5: 0 levels only, 1 all
  logic [2:0]  nph;                      // level phases run in step 5, levels only
  logic [1:0]  nret;                     // returns from step 3 to step 2
  logic [7:0]  lsum, lsum_n;             // delay codes scanned since the last whole range
  logic        wup;                      // step 2 went on at the weight's rail
  logic        act_d0, act_d1;           // the rail scan has seen data decisions at 0, at 1
  logic        act_e0, act_e1;           // ... error decisions at 0, at 1 (half the start level)
  logic        prov;                     // a provisional centring, before LMS (design review D14)
  logic        active;                   // all four: a signal, not a dead lane

  // ---- step 1 -----------------------------------------------------------------------
  logic [5:0]  u_de, u_ee, u_do, u_eo, bitm;
  logic [5:0]  n_de, n_ee, n_do, n_eo;   // u after this trial's decision
  logic [2:0]  cbit;
  logic [8:0]  o_de, o_do;               // ones, up to 8 CAL_WORDS
  logic [6:0]  o_ee, o_eo;               // ones, up to 2 CAL_WORDS

  // ---- steps 2 and 4 ----------------------------------------------------------------
  logic [6:0]  d0;                       // lock code
  logic [3:0]  ks;                       // scan step
  logic [1:0]  kpass;                    // 0: ks from 0, 1: ks from ks/2, 2: one LSB
  logic [6:0]  kc;                       // probe code
  logic [7:0]  knext;                    // next coarse code, 8 bits to see the end
  logic [2:0]  kmode;
  logic        kprev, kfirst, krv, kbok, any0, any1, popen, kopen, c1done;
  logic [1:0]  nclos;                    // closed runs seen, 2 = two or more
  logic [6:0]  krs, kbl, kbr, kbw, kbound, fl, fr, c1s, c1e;
  logic [6:0]  kwid;
  logic [7:0]  cmid, chalf, clo, chi;
  logic        step_ok3, step_ok5;
  // ---- midpoint of the levels into the data thresholds (design review R5) -----------
  logic signed [17:0] mopd, macc;        // serial product: shifted operand, sum
  logic [2:0]         mbit;
  logic signed [10:0] lmid;
  logic [5:0]         thr_de, thr_do;

  function automatic logic [5:0] sat6(input logic signed [11:0] v);
    if (v > 12'sd31)  return 6'b011111;
    if (v < -12'sd32) return 6'b100000;
    return v[5:0];
  endfunction

  // (lv_p - lv_n) x ratio / 128, one bit of ratio a cycle: the trims follow the levels
  // within nine cycles, and no multiplier stands in a cycle's path
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mopd <= '0;
      macc <= '0;
      mbit <= '0;
      lmid <= '0;
    end else begin
      mbit <= mbit + 3'd1;
      if (mbit == 3'd0) begin
        mopd <= 18'($signed({1'b0, lv_p}) - $signed({1'b0, lv_n})) <<< 1;
        macc <= ratio[0] ? 18'($signed({1'b0, lv_p}) - $signed({1'b0, lv_n})) : 18'sd0;
        lmid <= 11'((macc + 18'sd64) >>> 7);
      end else begin
        mopd <= mopd <<< 1;
        if (ratio[mbit]) macc <= macc + mopd;
      end
    end

  assign thr_de = sat6($signed({{6{cal_de[5]}}, cal_de}) + $signed({lmid[10], lmid}));
  assign thr_do = sat6($signed({{6{cal_do[5]}}, cal_do}) + $signed({lmid[10], lmid}));

  // ---- calibration decision ---------------------------------------------------------
  assign bitm = 6'd1 << cbit;
  assign n_de = (o_de >= 9'(4 * CAL_WORDS)) ? (u_de | bitm) : u_de;
  assign n_do = (o_do >= 9'(4 * CAL_WORDS)) ? (u_do | bitm) : u_do;
  assign n_ee = (o_ee >= 7'(CAL_WORDS))     ? (u_ee | bitm) : u_ee;
  assign n_eo = (o_eo >= 7'(CAL_WORDS))     ? (u_eo | bitm) : u_eo;

  function automatic logic [8:0] ones4(input logic [3:0] a, input logic [3:0] b);
    return 9'(a[0]) + 9'(a[1]) + 9'(a[2]) + 9'(a[3]) + 9'(b[0]) + 9'(b[1]) + 9'(b[2]) + 9'(b[3]);
  endfunction

  function automatic logic end_code(input logic [5:0] u);
    return u == 6'd0 || u == 6'd63;
  endfunction

  // ---- step 2: the range scanned, the lane's decisions ------------------------------
  assign lsum_n = lsum + {4'd0, dly_step};
  assign active = act_d0 && act_d1 && act_e0 && act_e1;

  // ---- time-out: counts down from the step's own, loaded the cycle after its entry ----
  assign to_cur = (step == 3'd1) ? to_all[19:0]  :
                  (step == 3'd2) ? to_all[39:20] :
                  (step == 3'd3) ? to_all[59:40] :
                  (step == 3'd4) ? to_all[79:60] : to_all[99:80];
  assign tout = (step >= 3'd1 && step <= 3'd5) && !tload && tleft == 20'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)            tleft <= '0;
    else if (tload)        tleft <= (to_cur > 20'd1) ? to_cur - 20'd2 : 20'd0;
    else if (tleft != '0)  tleft <= tleft - 20'd1;

  // ---- scan -------------------------------------------------------------------------
  assign kwid    = kc - {3'd0, ks} - krs;
  assign knext   = {1'b0, kc} + {4'd0, ks};
  // one closure [fl, fr]: the eye's centre is half a UI away, on the side nearer mid-range
  assign cmid    = ({1'b0, fl} + {1'b0, fr}) >> 1;
  assign chalf   = ({1'b0, ui_codes} + 8'd1) >> 1;
  assign clo     = cmid - chalf;
  assign chi     = cmid + chalf;
  // step 3 only opens the eye for centring: each code has turned about its optimum or
  // holds at a rail; step 5 needs every code settled inside its range (a rail runs
  // into the time-out)
  assign step_ok3 = (near_t || rail_t) && (near_w || rail_w || !has_nb) && near_lp && near_ln;
  assign step_ok5 = conv_t && (conv_w || !has_nb);

  // ---- code loads: zero, the mode's start codes, or those with the weight at its rail ----
  localparam logic [1:0] L_ZERO = 2'd0, L_START = 2'd1, L_RAIL = 2'd2;
  logic [1:0] lkind;

  assign tap_ld = (lkind == L_ZERO) ? 7'sd0 : (mode == MODE_SHORT) ? TAP_START_SHORT : TAP_START_LONG;
  assign wgt_ld = (lkind == L_ZERO) ? 6'd0 : (lkind == L_RAIL) ? 6'd63
                : (mode == MODE_SHORT) ? WGT_START_SHORT : WGT_START_LONG;
  assign lvp_ld = (mode == MODE_SHORT) ? LVL_START_SHORT : LVL_START_LONG;
  assign lvn_ld = lvp_ld;

  // ---- outputs from state -----------------------------------------------------------
  assign lvl       = cal                  ? 8'd0 :
                     (step == 3'd2 && wup) ? {1'b0, lv_p[7:1]} :   // the rail scan: half
                     phase                ? lv_n : lv_p;
  assign lvl_s     = phase;
  assign en_tw     = step == 3'd3 || (step == 3'd5 && sub);
  assign en_lvl    = step == 3'd3 || step == 3'd5;
  assign finished  = step == 3'd6 || step == 3'd7;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st        <= S_IDLE;
      step      <= 3'd0;
      tload     <= 1'b0;
      wcnt      <= '0;
      sub       <= 1'b0;
      cal       <= 1'b0;
      trim_de   <= '0;
      trim_ee   <= '0;
      trim_do   <= '0;
      trim_eo   <= '0;
      dly       <= DLY_RESET;
      phase     <= 1'b0;
      run       <= 1'b0;
      lms_clear <= 1'b0;
      load_tw   <= 1'b0;
      lkind     <= L_ZERO;
      load_lvl  <= 1'b0;
      acq       <= 1'b0;
      clr_cnt   <= 1'b0;
      to_flag   <= '0;
      ovr       <= 1'b0;
      rail3     <= 1'b0;
      nph       <= '0;
      nret      <= '0;
      lsum      <= '0;
      wup       <= 1'b0;
      act_d0    <= 1'b0;
      act_d1    <= 1'b0;
      act_e0    <= 1'b0;
      act_e1    <= 1'b0;
      prov      <= 1'b0;
      cal_fail  <= 1'b0;
      lvl_ovr   <= 1'b0;
      ovr_src_w <= 1'b0;
      ovr_src_t <= 1'b0;
      cal_de    <= '0;
      cal_do    <= '0;
      u_de <= '0; u_ee <= '0; u_do <= '0; u_eo <= '0;
      o_de <= '0; o_ee <= '0; o_do <= '0; o_eo <= '0;
      cbit <= '0;
      d0   <= DLY_RESET;
      ks   <= 4'd1;
      kpass <= '0;
      kc   <= '0;
      kmode <= K_COARSE;
      kprev <= 1'b0; kfirst <= 1'b0; krv <= 1'b0; kbok <= 1'b0; kopen <= 1'b0; c1done <= 1'b0;
      nclos <= '0;
      any0  <= 1'b0; any1 <= 1'b0; popen <= 1'b0;
      krs <= '0; kbl <= '0; kbr <= '0; kbw <= '0; kbound <= '0; fl <= '0; fr <= '0;
      c1s <= '0; c1e <= '0;
    end else begin
      lms_clear <= 1'b0;
      load_tw   <= 1'b0;
      load_lvl  <= 1'b0;
      acq       <= 1'b0;
      clr_cnt   <= 1'b0;
      tload     <= 1'b0;

      // level midpoint into the data thresholds while the levels track
      if (en_lvl && !cal) begin
        trim_de <= thr_de;
        trim_do <= thr_do;
      end

      // step 3 runs at the lock phase, possibly an eye edge, where a rail is expected
      // (design review R4): recorded, not flagged
      if (step == 3'd3 && !lms_clear && (rail_t || rail_w)) rail3 <= 1'b1;

      if (start) begin
        // ---- step 1: cal on, tap and weight at zero, trims from the middle ----------
        st       <= S_C_SET;
        step     <= 3'd1;
        tload     <= 1'b1;
        to_flag  <= '0;
        ovr      <= 1'b0;
        rail3    <= 1'b0;
        cal_fail <= 1'b0;
        lvl_ovr  <= 1'b0;
        ovr_src_w <= 1'b0;
        ovr_src_t <= 1'b0;
        cal      <= 1'b1;
        phase    <= 1'b0;
        run      <= 1'b0;
        sub      <= 1'b0;
        load_tw  <= 1'b1;
        lkind    <= L_ZERO;
        u_de <= '0; u_ee <= '0; u_do <= '0; u_eo <= '0;
        cbit     <= 3'd5;
        nret     <= '0;
        lsum     <= '0;
        wup      <= 1'b0;
        act_d0   <= 1'b0;
        act_d1   <= 1'b0;
        act_e0   <= 1'b0;
        act_e1   <= 1'b0;
        prov     <= 1'b0;
        dly      <= (mode == MODE_SHORT) ? DLY_START_SHORT : DLY_START_LONG;
      end else if (tout) begin
        to_flag[step-3'd1] <= 1'b1;
        run   <= 1'b0;
        phase <= 1'b0;
        tload  <= 1'b1;
        case (step)
          3'd3, 3'd5: begin
            if (step == 3'd5) begin
              // overrange: a code still hitting its rail (design review R7)
              if (rail_t || rail_w) ovr <= 1'b1;
              if (rail_t) ovr_src_t <= 1'b1;
              if (rail_w) ovr_src_w <= 1'b1;
              if (rail_l) lvl_ovr   <= 1'b1;
            end else if (rail_t || rail_w) begin
              rail3 <= 1'b1;
            end
            if (step == 3'd3) begin
              step  <= 3'd4;
              kpass <= 2'd0;
              st    <= S_K_INIT;
            end else begin
              step    <= 3'd6;
              clr_cnt <= 1'b1;
              st      <= S_DONE;
            end
          end
          default: begin
            // step 2 at the weight's rail on a live lane: crosstalk beyond the weight's
            // range (R7); a dead lane keeps the time-out alone
            if (step == 3'd2 && has_nb && wgt == 6'd63 && active) begin
              ovr       <= 1'b1;
              ovr_src_w <= 1'b1;
            end
            cal  <= 1'b0;
            step <= 3'd7;
            st   <= S_STOP;
          end
        endcase
      end else begin
        case (st)
          S_IDLE: ;

          // ---- 1: offset calibration, binary search to 50 % ones (design review R5) ----
          S_C_SET: begin
            trim_de <= {~(u_de[5] | bitm[5]), u_de[4:0] | bitm[4:0]};
            trim_ee <= {~(u_ee[5] | bitm[5]), u_ee[4:0] | bitm[4:0]};
            trim_do <= {~(u_do[5] | bitm[5]), u_do[4:0] | bitm[4:0]};
            trim_eo <= {~(u_eo[5] | bitm[5]), u_eo[4:0] | bitm[4:0]};
            st      <= S_C_WAIT;
          end
          S_C_WAIT: if (settled) begin
            o_de <= '0; o_ee <= '0; o_do <= '0; o_eo <= '0;
            wcnt <= '0;
            st   <= S_C_CNT;
          end
          S_C_CNT: if (wvalid) begin
            o_de <= o_de + ones4(word[19:16], word[9:6]);
            o_do <= o_do + ones4(word[15:12], word[5:2]);
            o_ee <= o_ee + 7'(word[11]) + 7'(word[1]);
            o_eo <= o_eo + 7'(word[10]) + 7'(word[0]);
            wcnt <= wcnt + 7'd1;
            if (wcnt == 7'(CAL_WORDS - 1)) st <= S_C_DEC;
          end
          S_C_DEC: begin
            u_de <= n_de; u_ee <= n_ee; u_do <= n_do; u_eo <= n_eo;
            if (cbit != 3'd0) begin
              cbit <= cbit - 3'd1;
              st   <= S_C_SET;
            end else begin
              trim_de <= {~n_de[5], n_de[4:0]};
              trim_ee <= {~n_ee[5], n_ee[4:0]};
              trim_do <= {~n_do[5], n_do[4:0]};
              trim_eo <= {~n_eo[5], n_eo[4:0]};
              cal_de  <= {~n_de[5], n_de[4:0]};
              cal_do  <= {~n_do[5], n_do[4:0]};
              cal     <= 1'b0;
              if (end_code(n_de) || end_code(n_ee) || end_code(n_do) || end_code(n_eo)) begin
                cal_fail <= 1'b1;
                step     <= 3'd7;
                st       <= S_STOP;
              end else begin
                // ---- step 2: start codes of the mode, acquire -----------------------
                step     <= 3'd2;
                tload     <= 1'b1;
                load_tw  <= 1'b1;
                lkind    <= L_START;
                load_lvl <= 1'b1;
                acq      <= 1'b1;
                st       <= S_L_WAIT;
              end
            end
          end

          // ---- 2: lock, the delay code stepping by dly_step (design review R4) ------
          S_L_WAIT: if (settled) begin
            wcnt <= '0;
            st   <= S_L_OBS;
          end
          S_L_OBS: begin
            if (locked) begin
              // a provisional centre at the start codes first, so that LMS trains the tap
              // and the weight near the instant where they will be used (design review
              // D14: trained at the lock phase, an eye edge, they moved the eye in the
              // final pass and left the instant 0.1 UI early). A lane that locked only at
              // the weight's rail goes to LMS at once: it is an overrange case (R7), and
              // its final pass must find the weight where the coupling pushes it.
              d0 <= dly;
              if (wup) begin
                step      <= 3'd3;
                tload     <= 1'b1;
                lms_clear <= 1'b1;
                phase     <= 1'b0;
                st        <= S_M_WAIT;
              end else begin
                prov  <= 1'b1;
                step  <= 3'd4;
                tload <= 1'b1;
                kpass <= 2'd0;
                st    <= S_K_INIT;
              end
            end else if (wvalid) begin
              wcnt <= wcnt + 7'd1;
              if (wup) begin
                act_d0 <= act_d0 | !(&{word[19:12], word[9:2]});
                act_d1 <= act_d1 | (|{word[19:12], word[9:2]});
                act_e0 <= act_e0 | !(&{word[11:10], word[1:0]});
                act_e1 <= act_e1 | (|{word[11:10], word[1:0]});
              end
              if (wcnt == 7'(LOCK_WAIT - 1)) begin
                dly <= dly + {3'd0, dly_step};
                st  <= S_L_WAIT;
                if (lsum_n >= 8'd128) begin
                  // the whole range without lock: scan again at the weight's rail
                  lsum <= '0;
                  if (has_nb && !wup) begin
                    wup     <= 1'b1;
                    load_tw <= 1'b1;
                    lkind   <= L_RAIL;
                  end
                end else begin
                  lsum <= lsum_n;
                end
              end
            end
          end

          // ---- 3 and 5: LMS, the level sign alternating -----------------------------
          S_M_WAIT, S_M_RUN: if (step == 3'd3 && !locked && !lms_clear && nret != 2'd3) begin
            // lock lost at the lock phase (an eye edge, design review R4): back to step 2,
            // the delay one step on, the start codes again; three times at most
            nret     <= nret + 2'd1;
            step     <= 3'd2;
            tload     <= 1'b1;
            run      <= 1'b0;
            phase    <= 1'b0;
            load_tw  <= 1'b1;
            lkind    <= wup ? L_RAIL : L_START;
            load_lvl <= 1'b1;
            trim_de  <= cal_de;
            trim_do  <= cal_do;
            acq      <= 1'b1;
            lsum     <= '0;
            dly      <= dly + {3'd0, dly_step};
            st       <= S_L_WAIT;
          end else if (st == S_M_WAIT) begin
            run <= 1'b0;
            if (settled) begin
              wcnt <= '0;
              run  <= 1'b1;
              st   <= S_M_RUN;
            end
          end else begin
            if (step == 3'd3 && step_ok3) begin
              // ---- step 4 -----------------------------------------------------------
              if (rail_t || rail_w) rail3 <= 1'b1;
              run   <= 1'b0;
              phase <= 1'b0;
              step  <= 3'd4;
              tload <= 1'b1;
              kpass <= 2'd0;
              st    <= S_K_INIT;
            end else if (step == 3'd5 && !sub && ((conv_lp && conv_ln) || nph == 3'd4)) begin
              sub       <= 1'b1;          // levels re-tracked at the final code: add tap, weight
              lms_clear <= 1'b1;
            end else if (step == 3'd5 && sub && step_ok5 && conv_lp && conv_ln) begin
              run     <= 1'b0;
              phase   <= 1'b0;
              step    <= 3'd6;
              clr_cnt <= 1'b1;
              st      <= S_DONE;
            end else if (wvalid) begin
              wcnt <= wcnt + 7'd1;
              if (wcnt == 7'(PHASE_WORDS - 1)) begin
                if (nph != 3'd7) nph <= nph + 3'd1;
                run   <= 1'b0;
                phase <= ~phase;
                st    <= S_M_WAIT;
              end
            end
          end

          // ---- 4: centring modulo one UI; a probe is one delay code, SCAN_WORDS words ----
          // Passes over the whole range find the closures (codes with checker errors): at
          // step ks from 0, then from ks/2, then every code, until one is seen. Between two
          // closures lies a whole eye: its edges are walked one LSB at a time and the code
          // goes to their middle. With one closure, the code goes half a UI (ui_codes)
          // from the closure's middle; a different eye there swaps even and odd, and the
          // lane re-aligns. Open everywhere: the lock code stays. Closed everywhere: flag.
          S_K_INIT: begin
            ks     <= (kpass == 2'd2) ? 4'd1 : dly_step;
            kc     <= (kpass == 2'd1) ? {4'd0, dly_step[3:1]} : 7'd0;
            dly    <= (kpass == 2'd1) ? {4'd0, dly_step[3:1]} : 7'd0;
            kmode  <= K_COARSE;
            kfirst <= 1'b1; kprev <= 1'b0; krv <= 1'b0; kbok <= 1'b0; kopen <= 1'b0;
            c1done <= 1'b0;
            nclos  <= 2'd0;
            st     <= S_P_WAIT;
          end
          S_P_WAIT: if (settled) begin
            wcnt <= '0;
            any0 <= 1'b0;
            any1 <= 1'b0;
            st   <= S_P_OBS;
          end
          S_P_OBS: if (wvalid) begin
            any0 <= any0 | !clean0;
            any1 <= any1 | !clean1;
            wcnt <= wcnt + 7'd1;
            if (wcnt == 7'(SCAN_WORDS - 1)) begin
              popen <= !(any0 | !clean0) || !(any1 | !clean1);
              st    <= S_P_EVAL;
            end
          end
          S_P_EVAL: begin
            case (kmode)
              K_COARSE: begin
                // open runs between two closures
                if (popen && !kprev) begin
                  krs <= kc;
                  krv <= !kfirst;
                end
                if (!popen && kprev && krv && (!kbok || kwid > kbw)) begin
                  kbl  <= krs;
                  kbr  <= kc - {3'd0, ks};
                  kbw  <= kwid;
                  kbok <= 1'b1;
                end
                // the first closure
                if (!popen) begin
                  if (nclos == 2'd0) begin
                    c1s   <= kc;
                    c1e   <= kc;
                    nclos <= 2'd1;
                  end else if (!c1done) begin
                    c1e <= kc;
                  end else if (kprev) begin
                    nclos <= 2'd2;
                  end
                end else begin
                  kopen <= 1'b1;
                  if (nclos != 2'd0) c1done <= 1'b1;
                end
                kprev  <= popen;
                kfirst <= 1'b0;
                if (knext > 8'd127) begin
                  st <= S_K_PICK;
                end else begin
                  kc  <= knext[6:0];
                  dly <= knext[6:0];
                  st  <= S_P_WAIT;
                end
              end
              K_LEFT: begin
                if (popen) fl <= kc;
                if (popen && kc != kbound) begin
                  kc  <= kc - 7'd1;
                  dly <= kc - 7'd1;
                  st  <= S_P_WAIT;
                end else begin
                  kmode  <= K_RIGHT;
                  kc     <= kbr + 7'd1;
                  kbound <= kbr + {3'd0, ks} - 7'd1;
                  dly    <= kbr + 7'd1;
                  st     <= S_P_WAIT;
                end
              end
              K_RIGHT: begin
                if (popen) fr <= kc;
                if (popen && kc != kbound) begin
                  kc  <= kc + 7'd1;
                  dly <= kc + 7'd1;
                  st  <= S_P_WAIT;
                end else begin
                  st <= S_K_CTR;
                end
              end
              K_CLO: begin
                if (!popen) fl <= kc;
                if (!popen && kc != kbound) begin
                  kc  <= kc - 7'd1;
                  dly <= kc - 7'd1;
                  st  <= S_P_WAIT;
                end else if (c1e != 7'd127 && ks > 4'd1) begin
                  kmode  <= K_CHI;
                  kc     <= c1e + 7'd1;
                  kbound <= (8'({1'b0, c1e} + {4'd0, ks} - 8'd1) > 8'd127) ? 7'd127
                                                                           : c1e + {3'd0, ks} - 7'd1;
                  dly    <= c1e + 7'd1;
                  st     <= S_P_WAIT;
                end else begin
                  st <= S_K_MID;
                end
              end
              default: begin                      // K_CHI
                if (!popen) fr <= kc;
                if (!popen && kc != kbound) begin
                  kc  <= kc + 7'd1;
                  dly <= kc + 7'd1;
                  st  <= S_P_WAIT;
                end else begin
                  st <= S_K_MID;
                end
              end
            endcase
          end
          S_K_PICK: begin
            if (kbok) begin
              // a whole eye: its edges, one LSB at a time
              fl <= kbl;
              fr <= kbr;
              if (ks > 4'd1) begin
                kmode  <= K_LEFT;
                kc     <= kbl - 7'd1;
                kbound <= kbl - {3'd0, ks} + 7'd1;
                dly    <= kbl - 7'd1;
                st     <= S_P_WAIT;
              end else begin
                st <= S_K_CTR;
              end
            end else if (nclos != 2'd0 && kopen) begin
              // one closure: its ends, one LSB at a time
              fl <= c1s;
              fr <= c1e;
              if (c1s != 7'd0 && ks > 4'd1) begin
                kmode  <= K_CLO;
                kc     <= c1s - 7'd1;
                kbound <= (c1s < {3'd0, ks}) ? 7'd0 : c1s - {3'd0, ks} + 7'd1;
                dly    <= c1s - 7'd1;
                st     <= S_P_WAIT;
              end else if (c1e != 7'd127 && ks > 4'd1) begin
                kmode  <= K_CHI;
                kc     <= c1e + 7'd1;
                kbound <= (8'({1'b0, c1e} + {4'd0, ks} - 8'd1) > 8'd127) ? 7'd127
                                                                         : c1e + {3'd0, ks} - 7'd1;
                dly    <= c1e + 7'd1;
                st     <= S_P_WAIT;
              end else begin
                st <= S_K_MID;
              end
            end else if (!kopen) begin
              // closed everywhere: flag, back to the lock code; at the start codes of a
              // provisional centring that is no fault, the lock code stays
              if (!prov) to_flag[3] <= 1'b1;
              fl <= d0;
              fr <= d0;
              st <= S_K_CTR;
            end else if (kpass == 2'd0 && dly_step > 4'd1) begin
              kpass <= 2'd1;                        // open everywhere seen: look between
              st    <= S_K_INIT;
            end else if (kpass != 2'd2 && dly_step > 4'd1) begin
              kpass <= 2'd2;
              st    <= S_K_INIT;
            end else begin
              fl <= d0;                             // open at every code: the lock code stays
              fr <= d0;
              st <= S_K_CTR;
            end
          end
          S_K_MID: begin
            // half a UI from the closure's middle, on the side nearer code 64
            if (!clo[7] && chi <= 8'd127) begin
              fl <= (cmid > 8'd64) ? clo[6:0] : chi[6:0];
              fr <= (cmid > 8'd64) ? clo[6:0] : chi[6:0];
            end else if (!clo[7]) begin
              fl <= clo[6:0];
              fr <= clo[6:0];
            end else if (chi <= 8'd127) begin
              fl <= chi[6:0];
              fr <= chi[6:0];
            end else begin
              fl <= d0;
              fr <= d0;
            end
            st <= S_K_CTR;
          end
          S_K_CTR: begin
            dly <= 7'(({1'b0, fl} + {1'b0, fr}) >> 1);
            acq <= 1'b1;
            st  <= S_R_WAIT;
          end
          S_R_WAIT: if (settled) begin
            wcnt <= '0;
            st   <= S_R_OBS;
          end
          S_R_OBS: begin
            if (locked && prov) begin
              // ---- step 3 at the provisional centre -----------------------------------
              prov      <= 1'b0;
              d0        <= dly;
              step      <= 3'd3;
              tload     <= 1'b1;
              lms_clear <= 1'b1;
              phase     <= 1'b0;
              st        <= S_M_WAIT;
            end else if (locked) begin
              // ---- step 5: levels first at the final code, then tap and weight ------
              step      <= 3'd5;
              tload     <= 1'b1;
              sub       <= 1'b0;
              nph       <= '0;
              lms_clear <= 1'b1;
              phase     <= 1'b0;
              st        <= S_M_WAIT;
            end else if (wvalid) begin
              wcnt <= wcnt + 7'd1;
              if (wcnt == 7'(2 * LOCK_WAIT - 1)) begin
                to_flag[3] <= 1'b1;
                step       <= 3'd7;
                st         <= S_STOP;
              end
            end
          end

          S_DONE: ;
          S_STOP: ;
          default: st <= S_IDLE;
        endcase
      end

      // ---- register writes ----------------------------------------------------------
      if (wr_codes) dly <= wdly;
      if (wr_trims) {trim_eo, trim_do, trim_ee, trim_de} <= wtrims;
    end

  // ---- code loads from the register block -------------------------------------------
  // (the LMS codes live in dxc_lms; a write loads them there, see dxc_lane)

endmodule
