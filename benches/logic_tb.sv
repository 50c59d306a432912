// ============================================================================
// logic_tb -- the logic bench's harness: dubxcan_logic around the eight-lane model
// ============================================================================
// Plusargs: +mode=long|short  +limit=CYCLES (start to give up)  +hold=CYCLES (run on
// after done before the counters are read)  +ratio=N (LVL_RATIO, U2.6)  +regs (the
// register checks instead of training)  +swap_halves (each lane's even and odd
// halves exchanged between model and logic: the odd half holds the earlier bit);
// the model's own: +params +cases +seed. Printed lines, read by benches/logic.py:
//   check NAME pass|fail   one register check
//   lane I ...             per lane, after training and hold
//   model I ...            per lane, the model's own counts
//   first I lock_wgt W     per lane, the weight when its checker first locked (-1 never)
//   end ...                cycles, done, irq at done, status
`timescale 1ps/1fs
module logic_tb;
  import dubxcan_pkg::*;

  localparam int  N     = 8;
  localparam real T_CLK = 10000.0;

  // ---- nets -------------------------------------------------------------------------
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

  // the model's side of the halves
  logic            sw;
  logic [N-1:0]    m_qee, m_qoe, m_lvl_se, m_lvl_so;
  logic [N*4-1:0]  m_qe, m_qo;
  logic [N*6-1:0]  m_trim_de, m_trim_ee, m_trim_do, m_trim_eo;

  dubxcan_logic #(.N(N)) u_logic (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ck200, .rx_qe, .rx_qo, .rx_qee, .rx_qoe, .boost, .cal, .tap_s, .lvl_se, .lvl_so,
    .wgt, .tap, .trim_de, .trim_ee, .trim_do, .trim_eo, .dly, .lvl, .tx_word, .irq);

  link_model #(.N(N)) u_model (
    .clk, .rst_n, .tx_word, .boost, .cal, .tap_s, .lvl_se(m_lvl_se), .lvl_so(m_lvl_so), .wgt, .tap,
    .trim_de(m_trim_de), .trim_ee(m_trim_ee), .trim_do(m_trim_do), .trim_eo(m_trim_eo), .dly, .lvl,
    .ck200, .rx_qe(m_qe), .rx_qo(m_qo), .rx_qee(m_qee), .rx_qoe(m_qoe));

  initial sw = $test$plusargs("swap_halves");
  assign rx_qe     = sw ? m_qo : m_qe;
  assign rx_qo     = sw ? m_qe : m_qo;
  assign rx_qee    = sw ? m_qoe : m_qee;
  assign rx_qoe    = sw ? m_qee : m_qoe;
  assign m_trim_de = sw ? trim_do : trim_de;
  assign m_trim_ee = sw ? trim_eo : trim_ee;
  assign m_trim_do = sw ? trim_de : trim_do;
  assign m_trim_eo = sw ? trim_ee : trim_eo;
  assign m_lvl_se  = sw ? lvl_so : lvl_se;
  assign m_lvl_so  = sw ? lvl_se : lvl_so;

  // ---- clock and reset: rst_n falls after time 0 so every flop sees it --------------
  initial clk = 1'b0;
  always #(T_CLK / 2.0) clk = ~clk;

  longint cycles;
  initial cycles = 0;
  always @(posedge clk) cycles++;

  // ---- each lane's weight at its checker's first lock --------------------------------
  logic [N-1:0]   lk;
  logic [N*6-1:0] lw;
  int             first_wgt [N];

  for (genvar i = 0; i < N; i++) begin : g_probe
    assign lk[i]        = u_logic.g_lane[i].u_lane.locked;
    assign lw[6*i +: 6] = u_logic.g_lane[i].u_lane.wgt;
  end

  always @(posedge clk)
    for (int i = 0; i < N; i++)
      if (!rst_n)                         first_wgt[i] = -1;
      else if (first_wgt[i] < 0 && lk[i]) first_wgt[i] = int'(lw[6*i +: 6]);

  // ---- APB --------------------------------------------------------------------------
  task automatic apb_write(input logic [11:0] a, input logic [31:0] d, output logic err);
    @(posedge clk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= a; pwdata <= d; penable <= 1'b0;
    @(posedge clk);
    penable <= 1'b1;
    do @(posedge clk); while (!pready);
    err = pslverr;
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [11:0] a, output logic [31:0] d, output logic err);
    @(posedge clk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= a; penable <= 1'b0;
    @(posedge clk);
    penable <= 1'b1;
    do @(posedge clk); while (!pready);
    d   = prdata;
    err = pslverr;
    psel <= 1'b0; penable <= 1'b0;
  endtask

  function automatic logic [11:0] lane_addr(input int i, input logic [4:0] off);
    return A_LANE0 + 12'(32 * i) + 12'(off);
  endfunction

  task automatic check(input string name, input bit ok);
    $display("check %s %s", name, ok ? "pass" : "fail");
  endtask

  // ---- every readable register, REG_ERR masked --------------------------------------
  localparam int NSNAP = 13 + 7 * N;
  logic [31:0] snap_a [NSNAP];
  logic [31:0] snap_b [NSNAP];

  task automatic snapshot(output logic [31:0] s [NSNAP]);
    logic [31:0] d;
    logic        e;
    int          k;
    logic [11:0] glob [13];
    glob = '{A_ID, A_MODE, A_LANE_EN, A_STATUS, A_DLY_STEP, A_LVL_RATIO, A_LMS_TH, 12'h020,
             12'h024, 12'h028, 12'h02C, 12'h030, A_UI_CODES};
    k = 0;
    for (int g = 0; g < 13; g++) begin
      apb_read(glob[g], d, e);
      s[k++] = (glob[g] == A_STATUS) ? (d & ~32'h4) : d;
    end
    for (int i = 0; i < N; i++)
      for (int r = 0; r < 7; r++) begin
        apb_read(lane_addr(i, 5'(4 * r)), d, e);
        s[k++] = d;
      end
  endtask

  // one refused write: pslverr, REG_ERR and irq raised, nothing else changed; then cleared
  task automatic refused(input string name, input logic [11:0] a, input logic [31:0] d);
    logic [31:0] st;
    logic        e, e2, same;
    snapshot(snap_a);
    apb_write(a, d, e);
    apb_read(A_STATUS, st, e2);
    repeat (2) @(posedge clk);
    check({name, "_pslverr"}, e);
    check({name, "_flag"}, st[2] && irq);
    snapshot(snap_b);
    same = 1;
    for (int k = 0; k < NSNAP; k++) same &= snap_a[k] == snap_b[k];
    check({name, "_unchanged"}, same);
    apb_write(A_STATUS, 32'h4, e);
    apb_read(A_STATUS, st, e2);
    repeat (2) @(posedge clk);
    check({name, "_cleared"}, !e && !st[2] && !irq);
  endtask

  // ---- register checks --------------------------------------------------------------
  task automatic reg_checks();
    logic [31:0] d;
    logic        e;
    apb_read(A_ID, d, e);
    check("id", d == ID_VALUE && !e);
    apb_read(A_MODE, d, e);       check("reset_mode", d == 32'd0);
    apb_read(A_LANE_EN, d, e);    check("reset_lane_en", d == 32'hFF);
    apb_read(A_STATUS, d, e);     check("reset_status", d == 32'd0 && !irq);
    apb_read(A_DLY_STEP, d, e);   check("reset_dly_step", d == 32'(DLY_STEP_RST));
    apb_read(A_LVL_RATIO, d, e);  check("reset_lvl_ratio", d == 32'(LVL_RATIO_RST));
    apb_read(A_LMS_TH, d, e);     check("reset_lms_th", d == {16'd0, TH_LVL_RST, TH_TW_RST});
    apb_read(A_UI_CODES, d, e);   check("reset_ui_codes", d == 32'(UI_CODES_RST));
    apb_read(12'h020, d, e);      check("reset_to1", d == 32'(TO1_RST));
    apb_read(12'h030, d, e);      check("reset_to5", d == 32'(TO5_RST));
    apb_read(lane_addr(3, L_CODES), d, e);
    check("reset_codes", d == {9'd0, DLY_RESET, 16'd0});
    // writes in range
    apb_write(A_MODE, 32'd1, e);  apb_read(A_MODE, d, e);
    check("write_mode", d == 32'd1 && boost[3*5 +: 3] == BOOST_SHORT);
    apb_write(A_MODE, 32'd0, e);
    apb_write(lane_addr(1, L_CODES), {9'd0, 7'd70, 1'b0, 1'b1, 6'd5, 2'd0, 6'd10}, e);
    apb_read(lane_addr(1, L_CODES), d, e);
    repeat (100) @(posedge clk);
    check("write_codes", !e && d == {9'd0, 7'd70, 1'b0, 1'b1, 6'd5, 2'd0, 6'd10}
          && wgt[6 +: 6] == 6'd10 && tap[6 +: 6] == 6'd5 && tap_s[1] && dly[7 +: 7] == 7'd70);
    apb_write(lane_addr(2, L_TRIMS), 32'h3F21_1F01, e);
    apb_read(lane_addr(2, L_TRIMS), d, e);
    repeat (20) @(posedge clk);
    check("write_trims", !e && d == 32'h3F21_1F01 && trim_de[12 +: 6] == 6'h01
          && trim_ee[12 +: 6] == 6'h1F && trim_do[12 +: 6] == 6'h21 && trim_eo[12 +: 6] == 6'h3F);
    apb_write(lane_addr(2, L_LEVELS), 32'h0000_5A3C, e);
    apb_read(lane_addr(2, L_LEVELS), d, e);
    check("write_levels", !e && d == 32'h0000_5A3C);
    apb_write(A_UI_CODES, 32'd70, e);  apb_read(A_UI_CODES, d, e);
    check("write_ui_codes", !e && d == 32'd70);
    // writes out of range: refused, flagged, nothing changed
    refused("mode_2",          A_MODE,      32'd2);
    refused("ctrl_bit2",       A_CTRL,      32'd4);
    refused("lane_en_bit8",    A_LANE_EN,   32'h100);
    refused("status_busy",     A_STATUS,    32'h1);
    refused("dly_step_0",      A_DLY_STEP,  32'd0);
    refused("dly_step_16",     A_DLY_STEP,  32'd16);
    refused("lvl_ratio_256",   A_LVL_RATIO, 32'h100);
    refused("lms_th_0",        A_LMS_TH,    32'h0004);
    refused("lms_th_bit16",    A_LMS_TH,    32'h1_0404);
    refused("to1_0",           12'h020,     32'd0);
    refused("to5_2e20",        12'h030,     32'h10_0000);
    refused("ui_codes_0",      A_UI_CODES,  32'd0);
    refused("ui_codes_128",    A_UI_CODES,  32'd128);
    refused("id_ro",           A_ID,        32'd0);
    refused("addr_unknown",    12'h0FC,     32'd0);
    refused("addr_misaligned", 12'h005,     32'd1);
    refused("addr_beyond",     12'h200,     32'd0);
    refused("lane_gap",        lane_addr(4, 5'h1C), 32'd0);
    refused("codes_wgt64",     lane_addr(1, L_CODES),  32'h0000_0040);
    refused("codes_tap64",     lane_addr(1, L_CODES),  32'h0000_8000);
    refused("codes_bit23",     lane_addr(1, L_CODES),  32'h0080_0000);
    refused("trims_bit6",      lane_addr(2, L_TRIMS),  32'h0000_0040);
    refused("levels_bit16",    lane_addr(2, L_LEVELS), 32'h0001_0000);
    refused("stat_ro",         lane_addr(0, L_STAT),   32'd0);
    refused("errcnt_ro",       lane_addr(0, L_ERRCNT), 32'd0);
    // reads of an unknown address: pslverr, no flag
    apb_read(12'h0F0, d, e);
    apb_read(A_STATUS, d, e);
    check("read_unknown", d[2] == 1'b0);
    apb_read(12'h0F0, d, e);
    check("read_unknown_pslverr", e);
  endtask

  // ---- the run ----------------------------------------------------------------------
  initial begin : run
    string        mode_s;
    int           limit, hold, ratio;
    logic [31:0]  st, lst, ec, bc, cc, tc, lc, kc;
    logic         e, irq_done;
    longint       t_fin [N];
    logic [N-1:0] seen;
    bit           done_seen;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
    rst_n = 1'b1;
    #1000 rst_n = 1'b0;
    if (!$value$plusargs("mode=%s", mode_s)) mode_s = "long";
    if (mode_s != "long" && mode_s != "short") $fatal(1, "logic_tb: +mode=%s, needs long or short", mode_s);
    if (!$value$plusargs("limit=%d", limit)) limit = 20000;
    if (!$value$plusargs("hold=%d", hold))   hold  = 2000;
    if (!$value$plusargs("ratio=%d", ratio)) ratio = -1;
    repeat (20) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    cycles = 0;

    if ($test$plusargs("regs")) begin
      reg_checks();
      $display("end cycles %0d done 0 irq_done 0 status 0x00000000", cycles);
      $finish;
    end

    apb_write(A_MODE, mode_s == "short" ? 32'd1 : 32'd0, e);
    if (ratio >= 0) apb_write(A_LVL_RATIO, 32'(ratio), e);
    apb_write(A_CTRL, 32'd1, e);
    seen      = '0;
    done_seen = 0;
    irq_done  = 1'b0;
    while (cycles < longint'(limit)) begin
      apb_read(A_STATUS, st, e);
      for (int i = 0; i < N; i++)
        if (st[8 + i] && !seen[i]) begin
          seen[i]  = 1'b1;
          t_fin[i] = cycles;
        end
      if (st[1]) begin
        done_seen = 1;
        repeat (2) @(posedge clk);
        irq_done = irq;
        break;
      end
      repeat (13) @(posedge clk);
    end
    repeat (hold) @(posedge clk);
    for (int i = 0; i < N; i++) begin
      apb_read(lane_addr(i, L_STAT), lst, e);
      apb_read(lane_addr(i, L_ERRCNT), ec, e);
      apb_read(lane_addr(i, L_BITCNT), bc, e);
      apb_read(lane_addr(i, L_CODES), cc, e);
      apb_read(lane_addr(i, L_TRIMS), tc, e);
      apb_read(lane_addr(i, L_LEVELS), lc, e);
      apb_read(lane_addr(i, L_CALTRIM), kc, e);
      $display("lane %0d fin %0d time_us %.2f stat 0x%08h errors %0d bits %0d wgt %0d tap %0d tap_s %0d dly %0d trim_de %0d trim_ee %0d trim_do %0d trim_eo %0d lvl_p %0d lvl_n %0d cal_de %0d cal_do %0d",
               i, seen[i], seen[i] ? real'(t_fin[i]) * 0.01 : -1.0, lst, ec, bc,
               cc[5:0], cc[13:8], cc[14], cc[22:16],
               $signed(tc[5:0]), $signed(tc[13:8]), $signed(tc[21:16]), $signed(tc[29:24]),
               lc[7:0], lc[15:8], $signed(kc[5:0]), $signed(kc[13:8]));
    end
    for (int i = 0; i < N; i++)
      $display("model %0d dly_jumps %0d", i, link_pkg::dly_jumps[i]);
    for (int i = 0; i < N; i++)
      $display("first %0d lock_wgt %0d", i, first_wgt[i]);
    apb_read(A_STATUS, st, e);
    $display("end cycles %0d done %0d irq_done %0d status 0x%08h", cycles, done_seen, irq_done, st);
    $finish;
  end

endmodule
