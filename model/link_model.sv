// ============================================================================
// link_model -- real-number model of the eight-lane slice, TX to deserialisers
// ============================================================================
// The TX: at each rising clk the model takes each lane's tx_word and launches its
// sixteen bits, bit 15 first, one UI apart from that edge (clk is the clock lane's
// own /8, so it is the TX clock's launch reference). The channel, front end,
// slicers, clock path and deserialisers of each lane are lane_rx. Parameters
// (+params=FILE), test conditions (+cases=FILE) and the noise seed (+seed=N) are
// read at time 0; a missing or garbled file stops the run.
module link_model #(parameter int N = 8) (
  input  logic            clk, rst_n,
  input  logic [N*16-1:0] tx_word,
  input  logic [N*3-1:0]  boost,
  input  logic [N-1:0]    cal, tap_s, lvl_se, lvl_so,
  input  logic [N*6-1:0]  wgt, tap, trim_de, trim_ee, trim_do, trim_eo,
  input  logic [N*7-1:0]  dly,
  input  logic [N*8-1:0]  lvl,
  output logic [N-1:0]    ck200,
  output logic [N*4-1:0]  rx_qe, rx_qo,
  output logic [N-1:0]    rx_qee, rx_qoe
);
  import link_pkg::*;

  // ---- files and seed ------------------------------------------------------------
  initial begin : files
    string p, c;
    if (N != NLANE) $fatal(1, "model: N = %0d, the model has %0d lanes", N, NLANE);
    if (!$value$plusargs("params=%s", p)) $fatal(1, "model: no +params=FILE");
    if (!$value$plusargs("cases=%s", c))  $fatal(1, "model: no +cases=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    read_params(p);
    read_cases(c);
    n_sent     = 0;
    tx_started = 1'b0;
    ready      = 1'b1;
    $display("params file %s corner %s channel %s boost %0d npts %0d grid_ps %g",
             p, corner, channel, link_pkg::boost, npts, grid_ps);
    $display("cases file %s seed %0d", c, seed);
  end

  // ---- TX: sixteen bits a clk, bit 15 first ------------------------------------------
  always @(posedge clk) if (ready) begin
    if (!tx_started) t_first = $realtime;
    else if ($realtime - t_first - real'(n_sent) * UI_PS > 0.01
          || $realtime - t_first - real'(n_sent) * UI_PS < -0.01)
      $fatal(1, "model: clk edge at %.1f ps, the TX expects %.1f ps (10 ns period)", $realtime,
             t_first + real'(n_sent) * UI_PS);
    for (int i = 0; i < N; i++)
      for (int b = 0; b < 16; b++)
        tx_bits[i][9'(n_sent + longint'(b))] = tx_word[i*16 + 15 - b];
    n_sent    += 16;
    tx_started = 1'b1;
  end

  // ---- eight lanes ---------------------------------------------------------------------
  for (genvar i = 0; i < N; i++) begin : lane
    lane_rx #(.I(i)) rx (
      .rst_n   (rst_n),
      .boost   (boost[i*3 +: 3]),
      .cal     (cal[i]),
      .wgt     (wgt[i*6 +: 6]),
      .tap     (tap[i*6 +: 6]),
      .tap_s   (tap_s[i]),
      .dly     (dly[i*7 +: 7]),
      .trim_de (trim_de[i*6 +: 6]),
      .trim_ee (trim_ee[i*6 +: 6]),
      .trim_do (trim_do[i*6 +: 6]),
      .trim_eo (trim_eo[i*6 +: 6]),
      .lvl     (lvl[i*8 +: 8]),
      .lvl_se  (lvl_se[i]),
      .lvl_so  (lvl_so[i]),
      .ck200   (ck200[i]),
      .rx_qe   (rx_qe[i*4 +: 4]),
      .rx_qo   (rx_qo[i*4 +: 4]),
      .rx_qee  (rx_qee[i]),
      .rx_qoe  (rx_qoe[i])
    );
  end

endmodule
