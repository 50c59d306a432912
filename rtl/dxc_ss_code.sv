// ============================================================================
// dxc_ss_code -- one sign-sign LMS code: sign accumulator, rails, windows
// ============================================================================
// Signs add up each word; at +-th the code steps once: an update. Gears: 0 steps
// 4 codes, 1 steps one, 2 steps one at +-2 th. An update at a rail, toward it, is a
// push. Windows of 8 updates: one with 3 or more reversals shifts up a gear; one in
// gear 2 that spans at most CONV_RANGE with fewer than 6 pushes is settled (conv).
// near: past gear 0. ovr: 192 or more pushes in the last 256 updates, checked every 128 (design review
// R7). rail: at a rail with half or more of the last 16 updates pushing.
module dxc_ss_code #(
  parameter int W   = 9,
  parameter int MIN = 0,
  parameter int MAX = 255
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                load,
  input  logic signed [W-1:0] load_val,
  input  logic                clear,      // accumulator, gear, windows and flags
  input  logic                en,
  input  logic signed [3:0]   delta,      // this word's signs, -4..4
  input  logic [7:0]          th,
  output logic signed [W-1:0] code,
  output logic                near,       // past gear 0: the code has turned about its optimum
  output logic                conv,
  output logic                ovr,
  output logic                rail
);

  import dubxcan_pkg::*;

  localparam logic signed [W-1:0] CMIN = W'(MIN);
  localparam logic signed [W-1:0] CMAX = W'(MAX);

  logic signed [10:0]  acc, acc_n, th_e;
  logic signed [W-1:0] code_n, wmin, wmax, wmin_n, wmax_n;
  logic                up, dn, upd, push, dir, rev;
  logic [1:0]          gear;
  logic signed [W+1:0] c_up, c_dn;
  logic [15:0]         hist, hist_n;
  logic [2:0]          wcnt;
  logic [3:0]          wpush, wpush_n, wrev, wrev_n;
  logic [6:0]          hcnt;
  logic [7:0]          hcur, hprev, hcur_n;
  logic [4:0]          nhist, nhist_n;
  logic signed [W:0]   span;

  // ---- one word ---------------------------------------------------------------------
  assign th_e    = gear[1] ? $signed({2'b00, th, 1'b0}) : $signed({3'b000, th});
  assign acc_n   = acc + $signed({{7{delta[3]}}, delta});
  assign up      = en && (acc_n >= th_e);
  assign dn      = en && (acc_n <= -th_e);
  assign upd     = up || dn;
  assign push    = (up && code == CMAX) || (dn && code == CMIN);
  assign rev     = upd && (up != dir);
  assign c_up    = $signed({code[W-1], code[W-1], code}) + ((gear == 2'd0) ? (W+2)'(4) : (W+2)'(1));
  assign c_dn    = $signed({code[W-1], code[W-1], code}) - ((gear == 2'd0) ? (W+2)'(4) : (W+2)'(1));
  assign code_n  = up ? ((c_up > $signed((W+2)'(MAX))) ? CMAX : c_up[W-1:0]) :
                   dn ? ((c_dn < $signed((W+2)'(MIN))) ? CMIN : c_dn[W-1:0]) : code;

  // ---- windows ----------------------------------------------------------------------
  assign hist_n  = {hist[14:0], push};
  assign nhist_n = nhist + {4'd0, push} - {4'd0, hist[15]};
  assign hcur_n  = hcur + {7'd0, push};
  assign wpush_n = wpush + {3'd0, push};
  assign wrev_n  = wrev + {3'd0, rev};
  assign wmin_n  = (code_n < wmin) ? code_n : wmin;
  assign wmax_n  = (code_n > wmax) ? code_n : wmax;
  assign span    = $signed({wmax_n[W-1], wmax_n}) - $signed({wmin_n[W-1], wmin_n});
  assign near    = gear != 2'd0;
  assign rail    = (code == CMIN || code == CMAX) && nhist >= 5'd8;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code  <= '0;
      acc   <= '0;
      gear  <= 2'd0;
      dir   <= 1'b0;
      hist  <= '0;
      nhist <= '0;
      wcnt  <= '0;
      wpush <= '0;
      wrev  <= '0;
      wmin  <= '0;
      wmax  <= '0;
      hcnt  <= '0;
      hcur  <= '0;
      hprev <= '0;
      conv  <= 1'b0;
      ovr   <= 1'b0;
    end else if (load || clear) begin
      if (load) code <= load_val;
      acc   <= '0;
      gear  <= 2'd0;
      hist  <= '0;
      nhist <= '0;
      wcnt  <= '0;
      wpush <= '0;
      wrev  <= '0;
      wmin  <= load ? load_val : code;
      wmax  <= load ? load_val : code;
      hcnt  <= '0;
      hcur  <= '0;
      hprev <= '0;
      conv  <= 1'b0;
      ovr   <= 1'b0;
    end else if (en) begin
      acc <= upd ? '0 : acc_n;
      if (upd) begin
        code  <= code_n;
        dir   <= up;
        hist  <= hist_n;
        nhist <= nhist_n;
        wcnt  <= wcnt + 3'd1;
        if (wcnt == 3'd7) begin
          conv  <= gear == 2'd2 && (span <= $signed((W+1)'(CONV_RANGE))) && wpush_n < 4'd6;
          if (wrev_n >= 4'd3 && gear != 2'd2) gear <= gear + 2'd1;
          wpush <= '0;
          wrev  <= '0;
          wmin  <= code_n;
          wmax  <= code_n;
        end else begin
          wpush <= wpush_n;
          wrev  <= wrev_n;
          wmin  <= wmin_n;
          wmax  <= wmax_n;
        end
        hcnt <= hcnt + 7'd1;
        if (hcnt == 7'd127) begin
          if ({1'b0, hprev} + {1'b0, hcur_n} >= 9'd192) ovr <= 1'b1;
          hprev <= hcur_n;
          hcur  <= '0;
        end else begin
          hcur <= hcur_n;
        end
      end
    end

endmodule
