// ============================================================================
// dxc_prbs_gen -- PRBS7 transmitter of one lane, 16 bits a clk cycle
// ============================================================================
module dxc_prbs_gen #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word        // bit 15 sent first
);

  import dubxcan_pkg::*;

  logic [6:0] s;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s    <= SEED;
      word <= '0;
    end else begin
      s    <= prbs_next16(s);
      word <= prbs_word(s);
    end

endmodule
