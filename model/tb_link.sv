// ============================================================================
// tb_link -- the logic and the eight-lane model in one loop
// ============================================================================
// Plusargs: +mode=long|short  +lanes=HEX (lanes that train)  +limit=CYCLES (clk
// cycles from reset release to give up)  +eye=PREFIX (eye files PREFIX_laneN.txt)
// +eye_n=ROWS  +trace=FILE +trace_lane=N (codes of one lane over time); the model's
// own: +params=FILE +cases=FILE +seed=N. Printed lines (model/run.py reads them):
//   run ...          the conditions
//   lane I ...       per lane: fin, training time, status, final codes, checker counts
//   model I ...      per lane: the model's own counts
//   eye I ...        per lane: the eye file and its rows
//   end ...          cycles run, the logic's status, whether done came
`timescale 1ps/1fs
module tb_link;
  import dubxcan_pkg::*;

  localparam int  N      = 8;
  localparam real T_CLK  = 10000.0;

  // ---- nets ------------------------------------------------------------------------
  logic            clk, rst_n;
  logic            psel, penable, pwrite;
  logic [11:0]     paddr;
  logic [31:0]     pwdata, prdata;
  logic            pready, pslverr;
  logic [N-1:0]    ck200, rx_qee, rx_qoe, cal, tap_s, lvl_se, lvl_so;
  logic [N*4-1:0]  rx_qe, rx_qo;
  logic [N*3-1:0]  boost;
  logic [N*6-1:0]  wgt, tap, trim_de, trim_ee, trim_do, trim_eo;
  logic [N*7-1:0]  dly;
  logic [N*8-1:0]  lvl;
  logic [N*16-1:0] tx_word;
  logic            irq;

  dubxcan_logic #(.N(N)) u_logic (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ck200, .rx_qe, .rx_qo, .rx_qee, .rx_qoe, .boost, .cal, .tap_s, .lvl_se, .lvl_so,
    .wgt, .tap, .trim_de, .trim_ee, .trim_do, .trim_eo, .dly, .lvl, .tx_word, .irq);

  link_model #(.N(N)) u_model (
    .clk, .rst_n, .tx_word, .boost, .cal, .tap_s, .lvl_se, .lvl_so, .wgt, .tap,
    .trim_de, .trim_ee, .trim_do, .trim_eo, .dly, .lvl,
    .ck200, .rx_qe, .rx_qo, .rx_qee, .rx_qoe);

  // ---- clock: 100 MHz ------------------------------------------------------------------
  initial clk = 1'b0;
  always #(T_CLK / 2.0) clk = ~clk;

  longint cycles;
  initial cycles = 0;
  always @(posedge clk) cycles++;

  // ---- APB driver ------------------------------------------------------------------------
  task automatic apb_write(logic [11:0] a, logic [31:0] d);
    @(posedge clk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= a; pwdata <= d; penable <= 1'b0;
    @(posedge clk);
    penable <= 1'b1;
    do @(posedge clk); while (!pready);
    if (pslverr) $fatal(1, "tb: APB write 0x%03h = 0x%08h refused (pslverr)", a, d);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(logic [11:0] a, output logic [31:0] d);
    @(posedge clk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= a; penable <= 1'b0;
    @(posedge clk);
    penable <= 1'b1;
    do @(posedge clk); while (!pready);
    d = prdata;
    if (pslverr) $fatal(1, "tb: APB read 0x%03h refused (pslverr)", a);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  function automatic logic [11:0] lane_addr(int i, logic [4:0] off);
    return A_LANE0 + 12'(32 * i) + 12'(off);
  endfunction

  // ---- trace of one lane's codes ---------------------------------------------------------
  int          trace_fd, trace_lane;
  logic [63:0] trace_last;
  real         t_release;
  initial begin
    trace_fd   = 0;
    trace_lane = 0;
    trace_last = '1;
  end

  function automatic logic [63:0] codes_of(int i);
    return {cal[i], boost[i*3 +: 3], dly[i*7 +: 7], wgt[i*6 +: 6], tap_s[i], tap[i*6 +: 6],
            trim_de[i*6 +: 6], trim_ee[i*6 +: 6], trim_do[i*6 +: 6], trim_eo[i*6 +: 6],
            lvl[i*8 +: 8], lvl_se[i], lvl_so[i], 6'd0};
  endfunction

  always @(posedge clk) if (trace_fd != 0 && rst_n && codes_of(trace_lane) != trace_last) begin
    trace_last = codes_of(trace_lane);
    $fwrite(trace_fd, "%.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
            ($realtime - t_release) * 1e-6, dly[trace_lane*7 +: 7], wgt[trace_lane*6 +: 6],
            tap[trace_lane*6 +: 6], tap_s[trace_lane], $signed(trim_de[trace_lane*6 +: 6]),
            $signed(trim_ee[trace_lane*6 +: 6]), $signed(trim_do[trace_lane*6 +: 6]),
            $signed(trim_eo[trace_lane*6 +: 6]), lvl[trace_lane*8 +: 8], lvl_se[trace_lane],
            lvl_so[trace_lane], cal[trace_lane]);
  end

  // ---- the run ---------------------------------------------------------------------------------
  initial begin : run
    string        mode_s, eye_prefix, trace_file;
    int           lanes, limit, eye_n;
    logic [31:0]  st, lst, ec, bc;
    longint       t_fin [N];
    logic [N-1:0] seen;
    bit           done_seen;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
    rst_n = 1'b1;
    #1000 rst_n = 1'b0;                       // falls after time 0: every flop sees it
    if (!$value$plusargs("mode=%s", mode_s))   mode_s = "long";
    if (mode_s != "long" && mode_s != "short") $fatal(1, "tb: +mode=%s, needs long or short", mode_s);
    if (!$value$plusargs("lanes=%h", lanes))   lanes  = 32'hFF;
    if (!$value$plusargs("limit=%d", limit))   $fatal(1, "tb: no +limit=CYCLES");
    if (!$value$plusargs("eye_n=%d", eye_n))   eye_n  = 256;
    if (!$value$plusargs("eye=%s", eye_prefix)) eye_prefix = "";
    if ($value$plusargs("trace=%s", trace_file)) begin
      if (!$value$plusargs("trace_lane=%d", trace_lane)) trace_lane = 0;
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "tb: cannot write the trace file %s", trace_file);
      $fwrite(trace_fd, "# dubxcan model trace, lane %0d: one line a change of its codes\n", trace_lane);
      $fwrite(trace_fd, "# t_us dly wgt tap tap_s trim_de trim_ee trim_do trim_eo lvl lvl_se lvl_so cal\n");
    end
    $display("run mode %s lanes 0x%02h limit %0d eye_n %0d", mode_s, lanes, limit, eye_n);

    // ---- reset, released on a clk edge ----
    repeat (20) @(posedge clk);
    rst_n    <= 1'b1;
    t_release = $realtime;
    cycles    = 0;

    // ---- configure and start ----
    apb_read(A_ID, st);
    if (st != ID_VALUE) $fatal(1, "tb: ID reads 0x%08h, expected 0x%08h", st, ID_VALUE);
    apb_write(A_MODE, mode_s == "short" ? 32'd1 : 32'd0);
    apb_write(A_LANE_EN, 32'(lanes));
    apb_write(A_CTRL, 32'd1);

    // ---- wait for done or the limit, reading status every 16 cycles ----
    seen      = '0;
    done_seen = 0;
    while (cycles < longint'(limit)) begin
      apb_read(A_STATUS, st);
      for (int i = 0; i < N; i++)
        if (st[8 + i] && !seen[i]) begin
          seen[i]  = 1'b1;
          t_fin[i] = longint'($realtime - t_release);
        end
      if (st[1]) begin done_seen = 1; break; end
      repeat (13) @(posedge clk);
    end

    // ---- per-lane results ----
    for (int i = 0; i < N; i++) begin
      apb_read(lane_addr(i, L_STAT), lst);
      apb_read(lane_addr(i, L_ERRCNT), ec);
      apb_read(lane_addr(i, L_BITCNT), bc);
      $display("lane %0d enabled %0d fin %0d time_us %.3f stat 0x%08h dly %0d wgt %0d tap %0d tap_s %0d trim_de %0d trim_ee %0d trim_do %0d trim_eo %0d lvl %0d lvl_se %0d lvl_so %0d cal %0d boost %0d errors %0d bits %0d",
               i, lanes[i], seen[i], seen[i] ? real'(t_fin[i]) * 1e-6 : -1.0, lst,
               dly[i*7 +: 7], wgt[i*6 +: 6], tap[i*6 +: 6], tap_s[i],
               $signed(trim_de[i*6 +: 6]), $signed(trim_ee[i*6 +: 6]),
               $signed(trim_do[i*6 +: 6]), $signed(trim_eo[i*6 +: 6]),
               lvl[i*8 +: 8], lvl_se[i], lvl_so[i], cal[i], boost[i*3 +: 3], ec, bc);
    end

    // ---- eye data at the codes now held ----
    if (eye_prefix != "") begin
      longint c0;
      bit     all;
      link_pkg::eye_prefix = eye_prefix;
      link_pkg::eye_n      = eye_n;
      link_pkg::eye_req    = 1'b1;
      c0 = cycles;
      do begin
        @(posedge clk);
        all = 1;
        for (int i = 0; i < N; i++) all &= link_pkg::eye_done[i];
      end while (!all && cycles - c0 < longint'(eye_n) * 2 + 100);
      for (int i = 0; i < N; i++)
        $display("eye %0d file %s_lane%0d.txt done %0d", i, eye_prefix, i, link_pkg::eye_done[i]);
    end

    for (int i = 0; i < N; i++)
      $display("model %0d samples %0d dly_jumps %0d boost_wrong %0d eye_moved %0d", i,
               link_pkg::n_samples[i], link_pkg::dly_jumps[i], link_pkg::boost_wrong[i],
               link_pkg::eye_moved[i]);
    apb_read(A_STATUS, st);
    $display("end cycles %0d done %0d status 0x%08h irq %0d time_us %.3f", cycles, done_seen, st,
             irq, ($realtime - t_release) * 1e-6);
    if (trace_fd != 0) $fclose(trace_fd);
    $finish;
  end

endmodule
