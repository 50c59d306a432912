// ============================================================================
// standin_logic -- test stand-in for dubxcan_logic: fixed codes, PRBS7 TX, checker
// ============================================================================
// For the model's own tests only (tests/test_model.py, model/run.py --logic
// standin): the logic's ports and the part of its register map that the harness
// uses (ID, MODE, CTRL, LANE_EN, STATUS, lane STAT, ERRCNT, BITCNT). No training:
// every lane holds the codes of the plusargs +sdly +swgt +stap +stap_s +slvl from
// reset; start raises each enabled lane's fin +sdone cycles later. Each lane's
// checker tests b[n] = b[n-6] ^ b[n-7] on its ck200 words in both line orders and
// counts the errors of the better one after 16 words.
module dubxcan_logic #(parameter int N = 8) (
  input  logic            clk, rst_n,
  input  logic            psel, penable, pwrite,
  input  logic [11:0]     paddr,
  input  logic [31:0]     pwdata,
  output logic [31:0]     prdata,
  output logic            pready, pslverr,
  input  logic [N-1:0]    ck200,
  input  logic [N*4-1:0]  rx_qe, rx_qo,
  input  logic [N-1:0]    rx_qee, rx_qoe,
  output logic [N*3-1:0]  boost,
  output logic [N-1:0]    cal, tap_s, lvl_se, lvl_so,
  output logic [N*6-1:0]  wgt, tap, trim_de, trim_ee, trim_do, trim_eo,
  output logic [N*7-1:0]  dly,
  output logic [N*8-1:0]  lvl,
  output logic [N*16-1:0] tx_word,
  output logic            irq
);
  import dubxcan_pkg::*;

  // ---- fixed codes ---------------------------------------------------------------------
  int s_dly, s_wgt, s_tap, s_tap_s, s_lvl, s_done;
  logic mode;
  initial begin
    if (!$value$plusargs("sdly=%d", s_dly))     s_dly   = 64;
    if (!$value$plusargs("swgt=%d", s_wgt))     s_wgt   = 0;
    if (!$value$plusargs("stap=%d", s_tap))     s_tap   = 0;
    if (!$value$plusargs("stap_s=%d", s_tap_s)) s_tap_s = 0;
    if (!$value$plusargs("slvl=%d", s_lvl))     s_lvl   = 128;
    if (!$value$plusargs("sdone=%d", s_done))   s_done  = 100;
  end

  always_comb
    for (int i = 0; i < N; i++) begin
      boost[i*3 +: 3]   = mode ? BOOST_SHORT : BOOST_LONG;
      cal[i]            = 1'b0;
      wgt[i*6 +: 6]     = 6'(s_wgt);
      tap[i*6 +: 6]     = 6'(s_tap);
      tap_s[i]          = 1'(s_tap_s);
      dly[i*7 +: 7]     = 7'(s_dly);
      trim_de[i*6 +: 6] = '0;
      trim_ee[i*6 +: 6] = '0;
      trim_do[i*6 +: 6] = '0;
      trim_eo[i*6 +: 6] = '0;
      lvl[i*8 +: 8]     = 8'(s_lvl);
      lvl_se[i]         = 1'b0;
      lvl_so[i]         = 1'b0;
    end

  // ---- PRBS7 transmitters --------------------------------------------------------------
  for (genvar i = 0; i < N; i++) begin : tx
    logic [6:0] s;
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        s                   <= lane_seed(i);
        tx_word[i*16 +: 16] <= '0;
      end else begin
        s                   <= prbs_next16(s);
        tx_word[i*16 +: 16] <= prbs_word(s);
      end
  end

  // ---- checkers, in each lane's ck200 --------------------------------------------------
  logic [31:0] errs [N];
  logic [31:0] bits [N];
  logic        clr;
  for (genvar i = 0; i < N; i++) begin : chk
    logic [6:0]  ha, hb;           // last seven bits, order a (even first) and b (odd first)
    logic [31:0] ea, eb;
    logic [7:0]  words;
    logic [7:0]  la, lb;
    always_comb begin
      for (int k = 0; k < 4; k++) begin
        la[7 - 2*k]     = rx_qe[i*4 + 3 - k];
        la[7 - 2*k - 1] = rx_qo[i*4 + 3 - k];
        lb[7 - 2*k]     = rx_qo[i*4 + 3 - k];
        lb[7 - 2*k - 1] = rx_qe[i*4 + 3 - k];
      end
    end
    always_ff @(posedge ck200[i] or negedge rst_n)
      if (!rst_n) begin
        ha <= '0; hb <= '0; ea <= '0; eb <= '0; words <= '0;
      end else begin : step
        logic [14:0] sa, sb;
        logic [31:0] na, nb;
        sa = {ha, la};
        sb = {hb, lb};
        na = ea;
        nb = eb;
        for (int k = 7; k >= 0; k--) begin
          if (sa[k] != (sa[k + 6] ^ sa[k + 7])) na = na + 1;
          if (sb[k] != (sb[k + 6] ^ sb[k + 7])) nb = nb + 1;
        end
        ha <= sa[6:0];
        hb <= sb[6:0];
        if (clr || words < 8'd16) begin
          ea <= '0;
          eb <= '0;
          words <= clr ? 8'd0 : words + 8'd1;
        end else begin
          ea <= na;
          eb <= nb;
          words <= words == 8'd255 ? words : words + 8'd1;
        end
      end
    assign errs[i] = (ea < eb) ? ea : eb;
    logic [31:0] nbits;
    always_ff @(posedge ck200[i] or negedge rst_n)
      if (!rst_n)                nbits <= '0;
      else if (clr || words < 16) nbits <= '0;
      else                       nbits <= nbits + 32'd8;
    assign bits[i] = nbits;
  end

  // ---- registers and "training" ---------------------------------------------------------
  logic [N-1:0] lane_en, fin;
  logic [31:0]  cnt;
  logic         running;
  logic [2:0]   li;
  assign li      = paddr[7:5];
  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign irq     = running && fin == lane_en;

  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      if (paddr[11:8] == 4'h1)
        case (paddr[4:0])
          L_STAT:   prdata = {31'd0, fin[li]};
          L_ERRCNT: prdata = errs[li];
          L_BITCNT: prdata = bits[li];
          default:  prdata = '0;
        endcase
      else
        case (paddr)
          A_ID:      prdata = ID_VALUE;
          A_MODE:    prdata = {31'd0, mode};
          A_LANE_EN: prdata = 32'(lane_en);
          A_STATUS:  prdata = {16'd0, 8'(fin), 6'd0, irq, running && !irq};
          default:   prdata = '0;
        endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode <= MODE_LONG; lane_en <= '1; fin <= '0; cnt <= '0; running <= 1'b0; clr <= 1'b0;
    end else begin
      clr <= 1'b0;
      if (psel && penable && pwrite)
        case (paddr)
          A_MODE:    mode    <= pwdata[0];
          A_LANE_EN: lane_en <= pwdata[N-1:0];
          A_CTRL:    if (pwdata[0]) begin running <= 1'b1; cnt <= '0; fin <= '0; clr <= 1'b1; end
          default: ;
        endcase
      if (running) begin
        cnt <= cnt + 1;
        if (cnt == 32'(s_done)) fin <= lane_en;
      end
    end

endmodule
