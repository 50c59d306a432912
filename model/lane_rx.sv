// ============================================================================
// lane_rx -- one lane's receiver: summer, four slicers, clk_div, two deser4
// ============================================================================
// At each sampling instant t_s of lane I (even: the pair's launch + dly_ps[dly] +
// skew; odd: odd_ps later), with x in {0,1} the bits sent on conductor I+D:
//
//   y(t_s) = sum_D sum_n (x_{I+D}[n] - 1/2) * ( c_D g[wgt] pulse_D(t_s - n UI)
//                                              + wlaw[wgt] b_D branch_D(t_s - n UI) )
//            + sgn * tap_v[tap] * tap_settle * (d[k-1] - 1/2)
//            + frontend + pad + noise + kick
//
// The pulses are measured against all-zero and the summer is symmetric, so the
// all-zero level is minus half the all-ones level: hence x - 1/2. Conductors past
// the slice's edge (I+D < 0 or > 7) send nothing. g = main_gain, the main path's own
// gain change with the weight code, rides on each pulse and so scales with it; branch is
// the canceller's share alone (design review D4). Coupling scale c (cases):
// c_{+-1} = c, c_{+-2} = c^2 (the next-but-one term arises through the adjacent
// chain), b_0 = b_{+-2} = c (one coupling to a neighbour's pad), b_{+-1} = 1 (the
// neighbour's own signal). sgn = +1 at tap_s = 0, -1 at tap_s = 1; d[k-1] is the
// other half's last data decision. cal = 1: the ctle input is on vmid, y is the
// front-end offset plus noise (no tap, no weight, no pad offset). A dead lane: no
// signal; its tap, offsets and noise remain. Slicers: d = y > trim LSB_T + off;
// e = y > trim LSB_T +- lvl LSB_L + off. The kickback of a half's two slicers (D5)
// is kick_c(tau) + (s_d + s_e) kick_s(tau) around its instant, s = +-1 for the
// decisions: the decisions see kick_c(0) alone, the eye rows the whole term.
// clk_div (cells/clk_div.sp) counts down on the even sampling edges after rst; ck200
// = b1. At its rising edge deser4 (cells/deser4.sp) loads the four even and four odd
// decisions taken before it, bit 3 the oldest, with the error decision of bit 0, and
// drives them 100 ps later. Codes are read at each instant; an instant the delay code
// has moved past is taken at once.
module lane_rx #(parameter int I = 0) (
  input  logic       rst_n,
  input  logic [2:0] boost,
  input  logic       cal,
  input  logic [5:0] wgt,
  input  logic [5:0] tap,
  input  logic       tap_s,
  input  logic [6:0] dly,
  input  logic [5:0] trim_de, trim_ee, trim_do, trim_eo,
  input  logic [7:0] lvl,
  input  logic       lvl_se, lvl_so,
  output logic       ck200,
  output logic [3:0] rx_qe, rx_qo,
  output logic       rx_qee, rx_qoe
);
  import link_pkg::*;

  // ---- state -------------------------------------------------------------------------
  logic [3:0]      de, do_;                  // data decisions, bit 0 the newest
  logic            ee, eo;                   // error decisions of de[0], do_[0]
  logic [3:0]      word_e, word_o;           // loaded at ck200's rising edge
  logic            word_ee, word_eo;
  logic [2:0]      div;                      // clk_div's down counter
  logic            rr;                       // its retimed reset
  logic [6:0]      dly_at_ck200;             // delay code at the last ck200 edge
  bit              dly_seen;                 // ... taken after reset release
  longint unsigned rng;

  // ---- Gaussian noise: xorshift64* and Box-Muller ----------------------------------------
  function automatic real uniform();
    rng ^= rng >> 12;
    rng ^= rng << 25;
    rng ^= rng >> 27;
    return (real'((rng * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // ---- the sent bits' part of y at time t (ps), weight law wl -------------------------------
  // Bit n's response is read at t - t_first - n UI, from the newest bit sent back to
  // where the pulse has died out.
  function automatic real signal_at(real t, real wl, real mg);
    real    s, sd, tr, tr0, cp, cb, u, f, xs, tend;
    int     j, k;
    longint n0, n;
    s    = 0.0;
    tend = real'(npts - 1) * grid_ps;
    n0   = longint'($rtoi((t - t_first) / UI_PS));
    if (n0 >= n_sent) n0 = n_sent - 1;
    tr0  = t - t_first - real'(n0) * UI_PS;
    for (int d = -2; d <= 2; d++) begin
      j = I + d;
      if (j < 0 || j >= NLANE) continue;
      cp = (d == 0) ? 1.0 : (d == 1 || d == -1) ? coupling[I] : coupling[I] * coupling[I];
      cb = (d == 1 || d == -1) ? 1.0 : coupling[I];
      sd = 0.0;
      n  = n0;
      for (tr = tr0; tr < tend; tr += UI_PS) begin
        if (tr >= 0.0) begin
          u  = tr * inv_grid;
          k  = $rtoi(u);
          f  = u - real'(k);
          xs = (n >= 0 && tx_bits[j][9'(n)]) ? 0.5 : -0.5;
          sd += xs * (cp * mg * (pulse[d + 2][k] + f * (pulse[d + 2][k + 1] - pulse[d + 2][k]))
                 + wl * cb * (branch[d + 2][k] + f * (branch[d + 2][k + 1] - branch[d + 2][k])));
        end
        n--;
      end
      s += sd;
    end
    return s;
  endfunction

  // ---- the victim's bit whose main cursor falls at t ----------------------------------------
  function automatic bit cursor_bit(real t);
    real    tr, p, best;
    longint n, nb;
    best = -1e9;
    nb   = -1;
    n    = longint'($rtoi((t - t_first) / UI_PS));
    if (n >= n_sent) n = n_sent - 1;
    for (; n >= 0; n--) begin
      tr = t - t_first - real'(n) * UI_PS;
      if (tr >= real'(npts - 1) * grid_ps) break;
      p = at(0, tr, 0);
      if (p > best) begin best = p; nb = n; end
    end
    return nb >= 0 && tx_bits[I][9'(nb)];
  endfunction

  // ---- y at t: signal, DFE tap on the other half's decision, offsets -------------------------
  function automatic real summer(real t, bit dprev);
    real y, sgn;
    if (cal) return off_fe[I];
    y   = dead[I] ? 0.0 : signal_at(t, wlaw[wgt], main_gain[wgt]);
    sgn = tap_s ? -1.0 : 1.0;
    y  += sgn * tap_v[tap] * tap_settle * (real'(dprev) - 0.5);
    return y + off_fe[I] + off_pad[I];
  endfunction

  function automatic real threshold(logic [5:0] trim, real off);
    return real'($signed(trim)) * lsb_trim_v + off;
  endfunction

  function automatic real level(logic ls);
    return (ls ? -1.0 : 1.0) * real'(lvl) * lsb_level_v;
  endfunction

  // ---- wait until a sampling instant; the delay code is read until the edge is out ----------
  task automatic wait_edge(real t_launch, real extra, output real t_s);
    real t;
    forever begin
      t = t_launch + dly_ps[dly] + skew_ps[I] + extra;
      if (t <= $realtime + 0.001) break;
      /* verilator lint_off ZERODLY */
      #(t - $realtime);
      /* verilator lint_on ZERODLY */
    end
    t_s = $realtime;
  endtask

  // ---- eye capture: y over -UI..+UI around an even instant, written one instant late -------------
  int          eye_fd, eye_rows, eye_state;  // state 0 idle, 1 running, 2 written
  real         eye_t;                        // the instant waiting for its row
  longint      eye_nl;                       // index of the bit launched at its edge
  bit          eye_dprev, eye_have;
  real         eye_sd, eye_se;             // the instant's decisions as +-1
  logic [41:0] eye_codes;

  function automatic logic [41:0] code_word();
    return {dly, wgt, tap, tap_s, trim_de, lvl, lvl_se, cal, boost, 3'b0};
  endfunction

  task automatic eye_row();
    $fwrite(eye_fd, "sample %0d %0d", cursor_bit(eye_t), eye_nl);
    for (int k = -125; k <= 125; k++)
      $fwrite(eye_fd, " %.6f", summer(eye_t + 5.0 * real'(k), eye_dprev) + kick(5.0 * real'(k), eye_sd, eye_se));
    $fwrite(eye_fd, "\n");
    eye_rows++;
  endtask

  task automatic eye_step(real t_s, bit dprev, longint nl, bit d, bit e);
    if (eye_state == 0 && eye_req) begin
      eye_fd = $fopen($sformatf("%s_lane%0d.txt", eye_prefix, I), "w");
      if (eye_fd == 0) $fatal(1, "model: cannot write the eye file %s_lane%0d.txt", eye_prefix, I);
      $fwrite(eye_fd, "# dubxcan model eye: even summer output y (V), noiseless, lane %0d\n", I);
      $fwrite(eye_fd, "# one row a sampling instant: 'sample', the victim's bit at its main cursor, the\n");
      $fwrite(eye_fd, "# index of the bit launched at the instant's launch edge (t_ps before it), then y\n");
      $fwrite(eye_fd, "# at tau = -625 .. +625 ps in 5 ps steps; thr_v: the data slicer's threshold at y\n");
      $fwrite(eye_fd, "lane       %0d\n", I);
      $fwrite(eye_fd, "params     %s\n", pfile);
      $fwrite(eye_fd, "cases      %s\n", cfile);
      $fwrite(eye_fd, "corner     %s\n", corner);
      $fwrite(eye_fd, "channel    %s\n", channel);
      $fwrite(eye_fd, "ui_ps      %.1f\n", UI_PS);
      $fwrite(eye_fd, "step_ps    5\n");
      $fwrite(eye_fd, "phases     251\n");
      $fwrite(eye_fd, "lsb_trim_v %.6g\n", lsb_trim_v);
      $fwrite(eye_fd, "thr_v      %.6f\n", threshold(trim_de, off_de[I]));
      $fwrite(eye_fd, "t_ps       %.2f\n", dly_ps[dly] + skew_ps[I]);
      $fwrite(eye_fd, "codes      dly %0d wgt %0d tap %0d tap_s %0d trim_de %0d lvl %0d cal %0d boost %0d\n",
              dly, wgt, tap, tap_s, $signed(trim_de), lvl, cal, boost);
      eye_codes = code_word();
      eye_rows  = 0;
      eye_have  = 0;
      eye_state = 1;
    end
    if (eye_state == 1) begin
      if (code_word() != eye_codes) begin
        eye_moved[I]++;
        eye_codes = code_word();
      end
      if (eye_have) eye_row();
      eye_t     = t_s;
      eye_nl    = nl;
      eye_dprev = dprev;
      eye_sd    = d ? 1.0 : -1.0;
      eye_se    = e ? 1.0 : -1.0;
      eye_have  = 1;
      if (eye_rows >= eye_n) begin
        $fclose(eye_fd);
        eye_state   = 2;
        eye_done[I] = 1'b1;
      end
    end
  endtask

  // ---- deser4's outputs, 100 ps after ck200 rises ------------------------------------------------
  always @(posedge ck200) begin
    #100;
    rx_qe  = word_e;
    rx_qee = word_ee;
    rx_qo  = word_o;
    rx_qoe = word_eo;
  end

  // ---- the lane: pairs of sampling instants -------------------------------------------------------
  initial begin : sampling
    longint m;
    real    t_launch, t_s, y, n_e;
    ck200  = 1'b0;
    rx_qe  = 4'd0;
    rx_qo  = 4'd0;
    rx_qee = 1'b0;
    rx_qoe = 1'b0;
    de     = 4'd0;
    do_    = 4'd0;
    ee     = 1'b0;
    eo     = 1'b0;
    div    = 3'd0;
    rr     = 1'b1;
    eye_state = 0;
    wait (tx_started);
    rng = seed * 64'h9E3779B97F4A7C15 + 64'(I + 1) * 64'hD1B54A32D192ED03;
    if (rng == 0) rng = 64'h1;
    dly_at_ck200 = dly;
    dly_seen     = 0;
    m = 0;
    while (t_first + real'(m) * 2.0 * UI_PS + dly_ps[dly] + skew_ps[I] <= $realtime) m++;
    forever begin
      t_launch = t_first + real'(m) * 2.0 * UI_PS;

      // ---- even edge: clk_div, deser4 load, even summer and slicers ----
      wait_edge(t_launch, 0.0, t_s);
      if (rr)  div = 3'd0;
      else     div = div - 3'd1;
      rr = !rst_n;
      if (div[1] && !ck200) begin
        word_e  = de;
        word_ee = ee;
        word_o  = do_;
        word_eo = eo;
        if (dly_seen && (int'(dly) > int'(dly_at_ck200) + 1 || int'(dly_at_ck200) > int'(dly) + 1))
          dly_jumps[I]++;
        dly_at_ck200 = dly;
        dly_seen     = rst_n;
      end
      ck200 = div[1];
      n_e = (noise_v[I] > 0.0) ? noise_v[I] * gauss() : 0.0;
      y   = summer(t_s, do_[0]) + n_e + kick(0.0, 0.0, 0.0);
      de  = {de[2:0], y > threshold(trim_de, off_de[I])};
      ee  = y > threshold(trim_ee, off_ee[I]) + level(lvl_se);
      if (eye_req && eye_state != 2) eye_step(t_s, do_[0], 2 * m, de[0], ee);
      if (boost != 3'(link_pkg::boost) && !cal && dly_seen) boost_wrong[I]++;

      // ---- odd edge ----
      wait_edge(t_launch, odd_ps, t_s);
      n_e = (noise_v[I] > 0.0) ? noise_v[I] * gauss() : 0.0;
      y   = summer(t_s, de[0]) + n_e + kick(0.0, 0.0, 0.0);
      do_ = {do_[2:0], y > threshold(trim_do, off_do[I])};
      eo  = y > threshold(trim_eo, off_eo[I]) + level(lvl_so);
      n_samples[I] += 2;
      m++;
    end
  end

endmodule
