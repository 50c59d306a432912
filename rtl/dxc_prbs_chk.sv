// ============================================================================
// dxc_prbs_chk -- PRBS7 checker of one lane: order, lock, reference, counters
// ============================================================================
// Two self-synchronising checks run on every word, one for each line order
// (order 0: e3 o3 .. e0 o0; order 1: o3 e3 .. o0 e0). Lock takes the order that
// stays consistent for LOCK_WORDS words and loads the reference from the received
// bits; locked, the reference gives the expected bits and each word's PRBS state.
module dxc_prbs_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        valid,       // a FIFO word this cycle
  input  logic [19:0] word,        // {A, B}, A older; each {qe, qo, qee, qoe}
  input  logic        blank,
  input  logic        acq,         // pulse: drop lock and acquire
  input  logic        clr,         // pulse: clear the counters
  output logic        locked,
  output logic        swap,        // locked order
  output logic        clean0,      // this word consistent in order 0
  output logic        clean1,      // .. in order 1
  output logic [3:0]  err,         // error decisions of bits 9, 8, 1, 0
  output logic [6:0]  ref_s,       // reference state at bit 15
  output logic [15:0] ref_d,       // expected bits
  output logic [31:0] errcnt,
  output logic [31:0] bitcnt
);

  import dubxcan_pkg::*;

  localparam int CW = $clog2(LOCK_WORDS + 1);

  logic [15:0] d0, d1, m0, m1, mref, data;
  logic [6:0]  p0, p1;
  logic [3:0]  e0, e1;
  logic [CW-1:0] n0, n1;
  logic [3:0]  lost;
  logic        acquiring;
  logic [4:0]  nerr;

  function automatic logic [7:0] line(input logic [7:0] x, input logic sw);
    // x = {qe3 qe2 qe1 qe0, qo3 qo2 qo1 qo0}
    return sw ? {x[3], x[7], x[2], x[6], x[1], x[5], x[0], x[4]}
              : {x[7], x[3], x[6], x[2], x[5], x[1], x[4], x[0]};
  endfunction

  function automatic logic [1:0] errs(input logic [1:0] x, input logic sw);
    // x = {qee, qoe}
    return sw ? {x[0], x[1]} : x;
  endfunction

  function automatic logic [15:0] selfsync(input logic [6:0] prev, input logic [15:0] cur);
    logic [22:0] w;
    logic [15:0] m;
    w = {prev, cur};
    for (int p = 0; p < 16; p++) m[p] = w[p] ^ w[p+7] ^ w[p+6];
    return m;
  endfunction

  function automatic logic [4:0] ones16(input logic [15:0] v);
    logic [4:0] c;
    c = '0;
    for (int k = 0; k < 16; k++) c = c + {4'd0, v[k]};
    return c;
  endfunction

  assign d0 = {line(word[19:12], 1'b0), line(word[9:2], 1'b0)};
  assign d1 = {line(word[19:12], 1'b1), line(word[9:2], 1'b1)};
  assign e0 = {errs(word[11:10], 1'b0), errs(word[1:0], 1'b0)};
  assign e1 = {errs(word[11:10], 1'b1), errs(word[1:0], 1'b1)};
  assign m0 = selfsync(p0, d0);
  assign m1 = selfsync(p1, d1);
  assign clean0 = m0 == '0;
  assign clean1 = m1 == '0;

  assign data  = swap ? d1 : d0;
  assign err   = swap ? e1 : e0;
  assign ref_d = prbs_word(ref_s);
  assign mref  = ref_d ^ data;
  assign nerr  = ones16(mref);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      p0 <= '0;  p1 <= '0;
      n0 <= '0;  n1 <= '0;
      lost      <= '0;
      acquiring <= 1'b0;
      locked    <= 1'b0;
      swap      <= 1'b0;
      ref_s     <= 7'h7F;
      errcnt    <= '0;
      bitcnt    <= '0;
    end else begin
      if (valid) begin
        p0 <= d0[6:0];
        p1 <= d1[6:0];
        if (blank) begin
          n0 <= '0;
          n1 <= '0;
        end else begin
          n0 <= !clean0 ? '0 : (n0 == CW'(LOCK_WORDS) ? n0 : n0 + 1'b1);
          n1 <= !clean1 ? '0 : (n1 == CW'(LOCK_WORDS) ? n1 : n1 + 1'b1);
        end
        ref_s <= prbs_next16(ref_s);
      end
      if (acq) begin
        acquiring <= 1'b1;
        locked    <= 1'b0;
        n0        <= '0;
        n1        <= '0;
      end else if (valid && !blank && acquiring && clean0 && n0 == CW'(LOCK_WORDS - 1)) begin
        acquiring <= 1'b0;
        locked    <= 1'b1;
        swap      <= 1'b0;
        ref_s     <= prbs_next16(d0[15:9]);
        lost      <= '0;
      end else if (valid && !blank && acquiring && clean1 && n1 == CW'(LOCK_WORDS - 1)) begin
        acquiring <= 1'b0;
        locked    <= 1'b1;
        swap      <= 1'b1;
        ref_s     <= prbs_next16(d1[15:9]);
        lost      <= '0;
      end else if (valid && !blank && locked) begin
        if (nerr == '0)                     lost <= '0;
        else if (lost == 4'(LOST_WORDS - 1)) locked <= 1'b0;
        else                                lost <= lost + 1'b1;
      end
      if (clr || acq) begin
        errcnt <= '0;
        bitcnt <= '0;
      end else if (valid && !blank && locked) begin
        if (errcnt <= 32'hFFFF_FFEF) errcnt <= errcnt + {27'd0, nerr};
        if (bitcnt <= 32'hFFFF_FFEF) bitcnt <= bitcnt + 32'd16;
      end
    end

endmodule
