// ============================================================================
// dxc_afifo -- asynchronous FIFO, gray pointers, two-flop synchronisers
// ============================================================================
module dxc_afifo #(
  parameter int W  = 20,
  parameter int AW = 3
) (
  input  logic         wclk,
  input  logic         wrst_n,     // asserts at once
  input  logic         wsrst_n,    // released on wclk
  input  logic         wen,
  input  logic [W-1:0] wdata,
  input  logic         rclk,
  input  logic         rrst_n,
  output logic         rvalid,
  output logic [W-1:0] rdata
);

  localparam int D = 1 << AW;

  logic [W-1:0] mem [0:D-1];
  logic [AW:0]  wbin, wgray, rbin, rgray;
  logic [AW:0]  wgray_m, wgray_s, rgray_m, rgray_s;
  logic [AW:0]  wbin_n, rbin_n;
  logic         full, empty;

  function automatic logic [AW:0] gray(input logic [AW:0] b);
    return b ^ (b >> 1);
  endfunction

  // ---- write side -------------------------------------------------------------------
  assign full   = wgray == {~rgray_s[AW:AW-1], rgray_s[AW-2:0]};
  assign wbin_n = wbin + 1'b1;

  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      wbin    <= '0;
      wgray   <= '0;
      rgray_m <= '0;
      rgray_s <= '0;
    end else if (!wsrst_n) begin
      wbin    <= '0;
      wgray   <= '0;
      rgray_m <= '0;
      rgray_s <= '0;
    end else begin
      rgray_m <= rgray;
      rgray_s <= rgray_m;
      if (wen && !full) begin
        wbin  <= wbin_n;
        wgray <= gray(wbin_n);
      end
    end

  always_ff @(posedge wclk)
    if (wen && !full) mem[wbin[AW-1:0]] <= wdata;

  // ---- read side --------------------------------------------------------------------
  assign empty  = rgray == wgray_s;
  assign rbin_n = rbin + 1'b1;

  always_ff @(posedge rclk or negedge rrst_n)
    if (!rrst_n) begin
      rbin    <= '0;
      rgray   <= '0;
      wgray_m <= '0;
      wgray_s <= '0;
      rvalid  <= 1'b0;
      rdata   <= '0;
    end else begin
      wgray_m <= wgray;
      wgray_s <= wgray_m;
      rvalid  <= !empty;
      if (!empty) begin
        rdata <= mem[rbin[AW-1:0]];
        rbin  <= rbin_n;
        rgray <= gray(rbin_n);
      end
    end

endmodule
