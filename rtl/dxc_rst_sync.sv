// ============================================================================
// dxc_rst_sync -- reset into a clock domain: asserted at once, released on clk
// ============================================================================
// The domain's flops take rst_n at their asynchronous input and rst_n_q as a
// synchronous reset, so they leave reset on a clock edge even when rst_n is
// released close to one.
module dxc_rst_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_q
);

  logic m;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      m       <= 1'b0;
      rst_n_q <= 1'b0;
    end else begin
      m       <= 1'b1;
      rst_n_q <= m;
    end

endmodule
