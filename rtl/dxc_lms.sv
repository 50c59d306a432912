// ============================================================================
// dxc_lms -- sign-sign LMS of one lane: tap, weight and the two error levels
// ============================================================================
// Error samples sit at bits 9, 8, 1, 0 of a word. A sample counts only when its
// data bit matches the level's sign (phase 0: +level on ones; 1: -level on zeros).
//   tap    += sgn(e_k) sgn(d_k-1)
//   weight += sgn(e_k) sgn(dL_k + dR_k),  d a neighbour's transition
//   lvl_p  += sgn(e_k) (phase 0),  lvl_n -= sgn(e_k) (phase 1)
// The neighbours' bits come from the lane's own reference state through the
// fixed map between the lanes' PRBS7 seeds (design review R4). The lane passes
// words (v) only while its codes stand still and the words in flight have passed,
// so no update acts on samples taken before the previous one.
module dxc_lms #(
  parameter logic HAS_L = 1'b1,
  parameter logic HAS_R = 1'b1
) (
  input  logic               clk,
  input  logic               rst_n,
  // ---- control ----------------------------------------------------------------------
  input  logic               run,        // take samples
  input  logic               en_lvl,
  input  logic               en_tw,
  input  logic               phase,
  input  logic               clear,
  input  logic [7:0]         th_tw,
  input  logic [7:0]         th_lvl,
  input  logic               load_tw,
  input  logic signed [6:0]  tap_ld,
  input  logic [5:0]         wgt_ld,
  input  logic               load_lvl,
  input  logic [7:0]         lvp_ld,
  input  logic [7:0]         lvn_ld,
  // ---- word, from the checker -------------------------------------------------------
  input  logic               v,
  input  logic [15:0]        ref_d,
  input  logic [6:0]         ref_s,
  input  logic [3:0]         err,
  // ---- codes and their state --------------------------------------------------------
  output logic signed [6:0]  tap,
  output logic [5:0]         wgt,
  output logic [7:0]         lv_p,
  output logic [7:0]         lv_n,
  output logic               near_t,
  output logic               near_w,
  output logic               near_lp,
  output logic               near_ln,
  output logic               conv_t,
  output logic               conv_w,
  output logic               conv_lp,
  output logic               conv_ln,
  output logic               ovr_t,
  output logic               ovr_w,
  output logic               ovr_l,
  output logic               rail_t,
  output logic               rail_w,
  output logic               rail_l
);

  import dubxcan_pkg::*;

  localparam logic [48:0] COLS_R = prbs_cols(PRBS_STEP);          // lane i+1
  localparam logic [48:0] COLS_L = prbs_cols(127 - PRBS_STEP);    // lane i-1

  // ---- stage 1: the word ------------------------------------------------------------
  logic        v1, ph1;
  logic [15:0] d1;
  logic [6:0]  s1;
  logic [3:0]  e1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      v1  <= 1'b0;
      ph1 <= 1'b0;
      d1  <= '0;
      s1  <= '0;
      e1  <= '0;
    end else begin
      v1  <= v && run && !clear;
      ph1 <= phase;
      d1  <= ref_d;
      s1  <= ref_s;
      e1  <= err;
    end

  // ---- signs of the four samples ----------------------------------------------------
  function automatic logic [16:0] ext17(input logic [6:0] s);
    return {s[0] ^ s[6], prbs_word(s)};      // bit 16: the bit before bit 15
  endfunction

  // signs of a word: {level, tap, weight}, each -4..4
  function automatic logic [11:0] signs(input logic [15:0] d, input logic [3:0] e,
                                        input logic ph, input logic [16:0] bl,
                                        input logic [16:0] br);
    logic signed [3:0] s_lv, s_tap, s_wgt;
    logic signed [2:0] tl, tr, x;
    logic              sg;
    logic [4:0]        p;
    s_lv  = '0;
    s_tap = '0;
    s_wgt = '0;
    for (int k = 0; k < 4; k++) begin
      p  = (k == 0) ? 5'd9 : (k == 1) ? 5'd8 : (k == 2) ? 5'd1 : 5'd0;
      sg = e[3-k];                              // 1: sample above its level
      tl = $signed({2'b00, bl[p]}) - $signed({2'b00, bl[p+1]});
      tr = $signed({2'b00, br[p]}) - $signed({2'b00, br[p+1]});
      x  = tl + tr;
      if (d[p[3:0]] == !ph) begin               // data bit matches the level's sign
        s_lv  = s_lv  + (sg ? 4'sd1 : -4'sd1);
        s_tap = s_tap + ((sg == d[p[3:0] + 4'd1]) ? 4'sd1 : -4'sd1);
        if (x != 3'sd0) s_wgt = s_wgt + ((sg == !x[2]) ? 4'sd1 : -4'sd1);
      end
    end
    return {s_lv, s_tap, s_wgt};
  endfunction

  logic [16:0]       bl, br;
  logic signed [3:0] s_lv, s_tap, s_wgt;

  assign bl = HAS_L ? ext17(prbs_mul(COLS_L, s1)) : '0;
  assign br = HAS_R ? ext17(prbs_mul(COLS_R, s1)) : '0;
  assign {s_lv, s_tap, s_wgt} = signs(d1, e1, ph1, bl, br);

  // ---- stage 2: the signs -----------------------------------------------------------
  logic              v2, ph2;
  logic signed [3:0] dlv, dtap, dwgt;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      v2   <= 1'b0;
      ph2  <= 1'b0;
      dlv  <= '0;
      dtap <= '0;
      dwgt <= '0;
    end else begin
      v2   <= v1 && !clear;
      ph2  <= ph1;
      dlv  <= s_lv;
      dtap <= s_tap;
      dwgt <= s_wgt;
    end

  // ---- the codes --------------------------------------------------------------------
  // sign bits unused: these codes never go below 0
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [6:0] wgt_c;
  logic signed [8:0] lvp_c, lvn_c;
  /* verilator lint_on UNUSEDSIGNAL */
  logic              ovr_lp, ovr_ln, rail_lp, rail_ln;

  dxc_ss_code #(.W(7), .MIN(-63), .MAX(63)) u_tap (
    .clk(clk), .rst_n(rst_n), .load(load_tw), .load_val(tap_ld), .clear(clear),
    .en(v2 && en_tw), .delta(dtap), .th(th_tw),
    .code(tap), .near(near_t), .conv(conv_t), .ovr(ovr_t), .rail(rail_t));

  dxc_ss_code #(.W(7), .MIN(0), .MAX(63)) u_wgt (
    .clk(clk), .rst_n(rst_n), .load(load_tw), .load_val($signed({1'b0, wgt_ld})), .clear(clear),
    .en(v2 && en_tw && (HAS_L || HAS_R)), .delta(dwgt), .th(th_tw),
    .code(wgt_c), .near(near_w), .conv(conv_w), .ovr(ovr_w), .rail(rail_w));

  dxc_ss_code #(.W(9), .MIN(0), .MAX(255)) u_lvp (
    .clk(clk), .rst_n(rst_n), .load(load_lvl), .load_val($signed({1'b0, lvp_ld})), .clear(clear),
    .en(v2 && en_lvl && !ph2), .delta(dlv), .th(th_lvl),
    .code(lvp_c), .near(near_lp), .conv(conv_lp), .ovr(ovr_lp), .rail(rail_lp));

  dxc_ss_code #(.W(9), .MIN(0), .MAX(255)) u_lvn (
    .clk(clk), .rst_n(rst_n), .load(load_lvl), .load_val($signed({1'b0, lvn_ld})), .clear(clear),
    .en(v2 && en_lvl && ph2), .delta(-dlv), .th(th_lvl),
    .code(lvn_c), .near(near_ln), .conv(conv_ln), .ovr(ovr_ln), .rail(rail_ln));

  assign wgt    = wgt_c[5:0];
  assign lv_p   = lvp_c[7:0];
  assign lv_n   = lvn_c[7:0];
  assign ovr_l  = ovr_lp || ovr_ln;
  assign rail_l = rail_lp || rail_ln;

endmodule
