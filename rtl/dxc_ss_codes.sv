// ============================================================================
// dxc_ss_codes -- a lane's four sign-sign LMS codes, one update engine
// ============================================================================
// Codes 0 tap (-63..63), 1 weight (0..63), 2 and 3 the error levels (0..255). Each
// code's signs add up every word in its own accumulator; the engine visits the codes in
// use in turn, one a cycle, and steps a code whose sum has reached +-th: an update. At
// most three codes are in use at once (the levels take turns), and a lane's words pause
// after every update while the new code is transferred, so a visit comes at most two
// words late.
// Gears: 0 steps 4 codes, 1 steps one, 2 steps one at +-2 th. An update at a rail,
// toward it, is a push. A hit is an update toward a rail that ends at it: the top rail of
// the weight and of the levels, either rail of the tap (a weight held at 0 has nothing
// to cancel; a tap at 0 is no rail, design review N3). Each hit counts one up, each
// window without a hit one down (0..7). Windows of 8 updates: one with 3 or more
// reversals shifts up a gear; one in gear 2 that spans at most CONV_RANGE, has no hit
// and leaves the count under 4 is settled (conv). near: past gear 0. rail: a count of 4
// or more. A code that keeps coming back to its rail never settles, so its step runs
// into the time-out with rail set, which is overrange (design review R7).
module dxc_ss_codes (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic [3:0]              load,
  input  logic [3:0][8:0]         load_val,
  input  logic [3:0]              clear,     // signs, gear, windows and flags
  input  logic [3:0]              used,      // codes adapting in this step
  input  logic [3:0]              en,        // ... and this word counts
  input  logic [3:0][3:0]         delta,     // this word's signs, -4..4, each code
  input  logic [7:0]              th_tw,     // tap and weight
  input  logic [7:0]              th_lvl,    // levels
  output logic [3:0][8:0]         code,
  output logic [3:0]              near,      // past gear 0: the code has turned about its optimum
  output logic [3:0]              conv,
  output logic [3:0]              rail
);

  localparam logic [3:0] RANGE = 4'(dubxcan_pkg::CONV_RANGE);

  // rails of code i
  function automatic logic [8:0] cmin_of(input logic [1:0] i);
    return (i == 2'd0) ? -9'sd63 : 9'sd0;
  endfunction

  function automatic logic [8:0] cmax_of(input logic [1:0] i);
    return (i == 2'd0 || i == 2'd1) ? 9'sd63 : 9'sd255;
  endfunction

  // ---- each code's state ------------------------------------------------------------
  logic [3:0][10:0] acc;
  logic [3:0][1:0]  gear;
  logic [3:0]       dir;
  logic [3:0][2:0]  wcnt;
  logic [3:0][3:0]  wrev, rel, rmin, rmax;
  logic [3:0][2:0]  hcnt;
  logic [3:0]       whit;

  // ---- the engine, on the code k of this cycle ----------------------------------------
  logic [1:0]         k, k1, k2, k3;
  logic signed [10:0] a, th_e;
  logic [7:0]         th;
  logic signed [8:0]  c, c_n, cmin, cmax;
  logic signed [9:0]  sum, stride;
  logic [1:0]         g, g_n;
  logic               up, dn, upd, push, hit, moved, rev, at_min, at_max, wend, calm;
  logic signed [3:0]  r, r_n, rmin_n, rmax_n;

  assign k1     = k + 2'd1;
  assign k2     = k + 2'd2;
  assign k3     = k + 2'd3;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)        k <= '0;
    else if (used[k1]) k <= k1;
    else if (used[k2]) k <= k2;
    else if (used[k3]) k <= k3;

  assign a      = $signed(acc[k]);
  assign th     = k[1] ? th_lvl : th_tw;
  assign c      = $signed(code[k]);
  assign g      = gear[k];
  assign cmin   = $signed(cmin_of(k));
  assign cmax   = $signed(cmax_of(k));
  assign th_e   = g[1] ? $signed({2'b00, th, 1'b0}) : $signed({3'b000, th});
  assign up     = a >= th_e;
  assign dn     = !up && a <= -th_e;
  assign upd    = (up || dn) && !load[k] && !clear[k];
  assign at_min = c == cmin;
  assign at_max = c == cmax;
  assign push   = (up && at_max) || (dn && at_min);
  assign moved  = upd && !push;
  assign rev    = upd && (up != dir[k]);
  assign wend   = wcnt[k] == 3'd7;
  assign g_n    = (wend && wrev[k] + 4'(rev) >= 4'd3 && g != 2'd2) ? g + 2'd1 : g;

  // one adder: +-1, or +-4 in gear 0, clipped to the rails
  assign sum    = $signed({c[8], c}) + (dn ? ((g == 2'd0) ? -10'sd4 : -10'sd1)
                                           : ((g == 2'd0) ?  10'sd4 :  10'sd1));
  assign c_n    = (sum > $signed({cmax[8], cmax})) ? cmax :
                  (sum < $signed({cmin[8], cmin})) ? cmin : sum[8:0];

  // hit, and a window ending without one; the rail's reach comes from the code alone,
  // beside the accumulator's compare, to keep it off the adder's path
  assign stride = (g == 2'd0) ? 10'sd4 : 10'sd1;
  assign hit    = (up && $signed({c[8], c}) + stride >= $signed({cmax[8], cmax}))
               || (dn && k == 2'd0 && $signed({c[8], c}) - stride <= $signed({cmin[8], cmin}));
  assign calm   = wend && !whit[k] && !hit;

  // the code's excursion in the window, counted in moves (one code each in gear 2)
  assign r      = $signed(rel[k]);
  assign r_n    = (!moved || (up && r == 4'sd7) || (dn && r == -4'sd8)) ? r
                : up ? r + 4'sd1 : r - 4'sd1;
  assign rmin_n = (r_n < $signed(rmin[k])) ? r_n : $signed(rmin[k]);
  assign rmax_n = (r_n > $signed(rmax[k])) ? r_n : $signed(rmax[k]);

  // ---- state, code by code ----------------------------------------------------------
  for (genvar i = 0; i < 4; i++) begin : g_code
    logic [10:0] d;

    assign d         = en[i] ? {{7{delta[i][3]}}, delta[i]} : '0;
    assign near[i]   = gear[i] != 2'd0;
    assign rail[i]   = hcnt[i][2];

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        code[i]  <= '0;
        acc[i]   <= '0;
        gear[i]  <= 2'd0;
        dir[i]   <= 1'b0;
        wcnt[i]  <= '0;
        whit[i]  <= 1'b0;
        wrev[i]  <= '0;
        rel[i]   <= '0;
        rmin[i]  <= '0;
        rmax[i]  <= '0;
        hcnt[i]  <= '0;
        conv[i]  <= 1'b0;
      end else if (load[i] || clear[i]) begin
        if (load[i]) code[i] <= load_val[i];
        acc[i]   <= '0;
        gear[i]  <= 2'd0;
        wcnt[i]  <= '0;
        whit[i]  <= 1'b0;
        wrev[i]  <= '0;
        rel[i]   <= '0;
        rmin[i]  <= '0;
        rmax[i]  <= '0;
        hcnt[i]  <= '0;
        conv[i]  <= 1'b0;
      end else if (k == 2'(i) && upd) begin
        acc[i]  <= d;
        code[i] <= c_n;
        dir[i]  <= up;
        gear[i] <= g_n;
        if (hit && hcnt[i] != 3'd7)       hcnt[i] <= hcnt[i] + 3'd1;
        else if (calm && hcnt[i] != 3'd0) hcnt[i] <= hcnt[i] - 3'd1;
        wcnt[i] <= wcnt[i] + 3'd1;
        if (wend) begin
          conv[i]  <= g == 2'd2 && 4'(rmax_n - rmin_n) <= RANGE && calm && hcnt[i] <= 3'd4;
          whit[i]  <= 1'b0;
          wrev[i]  <= '0;
          rel[i]   <= '0;
          rmin[i]  <= '0;
          rmax[i]  <= '0;
        end else begin
          whit[i]  <= whit[i] || hit;
          wrev[i]  <= wrev[i] + 4'(rev);
          rel[i]   <= r_n;
          rmin[i]  <= rmin_n;
          rmax[i]  <= rmax_n;
        end
      end else begin
        acc[i] <= acc[i] + d;
      end
  end

endmodule
