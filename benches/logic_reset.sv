// ============================================================================
// logic_reset -- Icarus reset test: outputs of dubxcan_logic unknown after reset
// ============================================================================
// Inputs held at defined levels, the eight ck200 running at lane-specific phases.
// Every output bit that is X or Z is counted twice: after five clk cycles in reset,
// and twenty cycles after reset is released. Prints: reset_unknowns = N, and one
// line a port that had an unknown bit.
`timescale 1ps/1ps
module logic_reset;

  localparam int N = 8;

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
    .clk(clk), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .ck200(ck200), .rx_qe(rx_qe), .rx_qo(rx_qo), .rx_qee(rx_qee), .rx_qoe(rx_qoe),
    .boost(boost), .cal(cal), .tap_s(tap_s), .lvl_se(lvl_se), .lvl_so(lvl_so),
    .wgt(wgt), .tap(tap), .trim_de(trim_de), .trim_ee(trim_ee), .trim_do(trim_do),
    .trim_eo(trim_eo), .dly(dly), .lvl(lvl), .tx_word(tx_word), .irq(irq));

  // ---- clocks -----------------------------------------------------------------------
  initial clk = 1'b0;
  always #5000 clk = ~clk;

  for (genvar i = 0; i < N; i++) begin : g_ck
    initial begin
      ck200[i] = 1'b0;
      #(300 * i + 170);
      forever #2500 ck200[i] = ~ck200[i];
    end
  end

  // ---- inputs: a fixed pattern on the lanes, APB idle -------------------------------
  always @(posedge ck200[0]) begin
    rx_qe  <= {rx_qe[N*4-2:0], ~rx_qe[N*4-1]};
    rx_qo  <= ~rx_qo;
    rx_qee <= {rx_qee[N-2:0], rx_qee[N-1]};
    rx_qoe <= ~rx_qoe;
  end

  // ---- count unknown bits of every output -------------------------------------------
  function automatic int unknown(input logic [1023:0] v, input int w);
    int n;
    n = 0;
    for (int k = 0; k < w; k++) if (v[k] === 1'bx || v[k] === 1'bz) n++;
    return n;
  endfunction

  int total;

  task automatic count(input string when);
    int n;
    n = unknown(1024'(prdata), 32);   if (n) $display("%s prdata has %0d unknown bits", when, n);   total += n;
    n = unknown(1024'(pready), 1);    if (n) $display("%s pready has %0d unknown bits", when, n);   total += n;
    n = unknown(1024'(pslverr), 1);   if (n) $display("%s pslverr has %0d unknown bits", when, n);  total += n;
    n = unknown(1024'(boost), N*3);   if (n) $display("%s boost has %0d unknown bits", when, n);    total += n;
    n = unknown(1024'(cal), N);       if (n) $display("%s cal has %0d unknown bits", when, n);      total += n;
    n = unknown(1024'(tap_s), N);     if (n) $display("%s tap_s has %0d unknown bits", when, n);    total += n;
    n = unknown(1024'(lvl_se), N);    if (n) $display("%s lvl_se has %0d unknown bits", when, n);   total += n;
    n = unknown(1024'(lvl_so), N);    if (n) $display("%s lvl_so has %0d unknown bits", when, n);   total += n;
    n = unknown(1024'(wgt), N*6);     if (n) $display("%s wgt has %0d unknown bits", when, n);      total += n;
    n = unknown(1024'(tap), N*6);     if (n) $display("%s tap has %0d unknown bits", when, n);      total += n;
    n = unknown(1024'(trim_de), N*6); if (n) $display("%s trim_de has %0d unknown bits", when, n);  total += n;
    n = unknown(1024'(trim_ee), N*6); if (n) $display("%s trim_ee has %0d unknown bits", when, n);  total += n;
    n = unknown(1024'(trim_do), N*6); if (n) $display("%s trim_do has %0d unknown bits", when, n);  total += n;
    n = unknown(1024'(trim_eo), N*6); if (n) $display("%s trim_eo has %0d unknown bits", when, n);  total += n;
    n = unknown(1024'(dly), N*7);     if (n) $display("%s dly has %0d unknown bits", when, n);      total += n;
    n = unknown(1024'(lvl), N*8);     if (n) $display("%s lvl has %0d unknown bits", when, n);      total += n;
    n = unknown(1024'(tx_word), N*16); if (n) $display("%s tx_word has %0d unknown bits", when, n); total += n;
    n = unknown(1024'(irq), 1);       if (n) $display("%s irq has %0d unknown bits", when, n);      total += n;
  endtask

  initial begin
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
    rx_qe = '0; rx_qo = '0; rx_qee = '0; rx_qoe = '0;
    rst_n = 1'b1;
    total = 0;
    #1000 rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #1 count("in reset:");
    @(negedge clk) rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1 count("after reset:");
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
