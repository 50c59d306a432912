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
module dxc_lms (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               has_l,      // a lane on each side
  input  logic               has_r,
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

  assign bl = has_l ? ext17(prbs_mul(COLS_L, s1)) : '0;
  assign br = has_r ? ext17(prbs_mul(COLS_R, s1)) : '0;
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

  // ---- the codes: 0 tap, 1 weight, 2 level on ones, 3 level on zeros ---------------------
  logic [3:0][8:0] codes;
  logic [3:0]      rails;

  dxc_ss_codes u_codes (
    .clk(clk), .rst_n(rst_n),
    .load({load_lvl, load_lvl, load_tw, load_tw}),
    .load_val({{1'b0, lvn_ld}, {1'b0, lvp_ld}, {3'b000, wgt_ld}, {{2{tap_ld[6]}}, tap_ld}}),
    .clear({4{clear}}),
    .used({en_lvl && ph2, en_lvl && !ph2, en_tw && (has_l || has_r), en_tw}),
    .en({v2 && en_lvl && ph2, v2 && en_lvl && !ph2, v2 && en_tw && (has_l || has_r), v2 && en_tw}),
    .delta({-dlv, dlv, dwgt, dtap}), .th_tw(th_tw), .th_lvl(th_lvl),
    .code(codes), .near({near_ln, near_lp, near_w, near_t}), .conv({conv_ln, conv_lp, conv_w, conv_t}),
    .rail(rails));

  // sign bits unused: these codes never go below 0
  /* verilator lint_off UNUSEDSIGNAL */
  logic [8:0] code_t, code_w;
  /* verilator lint_on UNUSEDSIGNAL */
  assign code_t = codes[0];
  assign code_w = codes[1];
  assign tap    = $signed(code_t[6:0]);
  assign wgt    = code_w[5:0];
  assign lv_p   = codes[2][7:0];
  assign lv_n   = codes[3][7:0];
  assign rail_t = rails[0];
  assign rail_w = rails[1];
  assign rail_l = rails[2] || rails[3];

endmodule
