// ============================================================================
// dxc_sync -- two-flop synchroniser of one bit
// ============================================================================
module dxc_sync #(
  parameter logic RST = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic m;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      m <= RST;
      q <= RST;
    end else begin
      m <= d;
      q <= m;
    end

endmodule
