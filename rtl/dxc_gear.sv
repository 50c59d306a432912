// ============================================================================
// dxc_gear -- 2:1 stage: two ck200 words of a lane into one FIFO word
// ============================================================================
// FIFO word {A, B}, A the older ck200 word; each {qe[3:0], qo[3:0], qee, qoe}.
module dxc_gear (
  input  logic        ck200,
  input  logic        rst_n,      // asserts at once
  input  logic        srst_n,     // released on ck200 (dxc_rst_sync)
  input  logic [3:0]  rx_qe,
  input  logic [3:0]  rx_qo,
  input  logic        rx_qee,
  input  logic        rx_qoe,
  output logic        wen,
  output logic [19:0] wdata
);

  logic [9:0] in_q, a_q;
  logic       ph;

  always_ff @(posedge ck200 or negedge rst_n)
    if (!rst_n) begin
      in_q <= '0;
      a_q  <= '0;
      ph   <= 1'b0;
    end else if (!srst_n) begin
      in_q <= '0;
      a_q  <= '0;
      ph   <= 1'b0;
    end else begin
      in_q <= {rx_qe, rx_qo, rx_qee, rx_qoe};
      ph   <= ~ph;
      if (!ph) a_q <= in_q;
    end

  assign wen   = ph;
  assign wdata = {a_q, in_q};

endmodule
