// ============================================================================
// dxc_code_xfer -- a lane's codes from clk into its ck200, delay code ramped
// ============================================================================
// Toggle handshake: the clk side holds `sent` while a request is out; the ck200
// side loads it when the request arrives, walks the delay code one LSB a ck200
// cycle to its target (design review R4), then answers.
module dxc_code_xfer #(
  parameter int           W       = 51,
  parameter logic [W-1:0] RST_COD = '0,
  parameter logic [6:0]   RST_DLY = 7'd64
) (
  // ---- clk domain -------------------------------------------------------------------
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] cod,
  input  logic [6:0]   dly,
  output logic         busy,       // a transfer is out
  output logic         done,       // pulse: a transfer has been applied
  output logic         match,      // cod and dly equal what was last sent
  // ---- ck200 domain -----------------------------------------------------------------
  input  logic         ck200,
  input  logic         srst_n,     // reset released on ck200 (dxc_rst_sync)
  output logic [W-1:0] cod_q,
  output logic [6:0]   dly_q
);

  logic [W-1:0] sent_c;
  logic [6:0]   sent_d, tgt;
  logic         req, ack, ack_s, ack_d, req_s, req_d, pend;

  // ---- clk side ---------------------------------------------------------------------
  dxc_sync u_ack (.clk(clk), .rst_n(rst_n), .d(ack), .q(ack_s));

  assign busy  = req ^ ack_s;
  assign match = (cod == sent_c) && (dly == sent_d);
  assign done  = ack_s ^ ack_d;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sent_c <= RST_COD;
      sent_d <= RST_DLY;
      req    <= 1'b0;
      ack_d  <= 1'b0;
    end else begin
      ack_d <= ack_s;
      if (!busy && !match) begin
        sent_c <= cod;
        sent_d <= dly;
        req    <= ~req;
      end
    end

  // ---- ck200 side -------------------------------------------------------------------
  dxc_sync u_req (.clk(ck200), .rst_n(rst_n), .d(req), .q(req_s));

  always_ff @(posedge ck200 or negedge rst_n)
    if (!rst_n) begin
      cod_q <= RST_COD;
      dly_q <= RST_DLY;
      tgt   <= RST_DLY;
      req_d <= 1'b0;
      pend  <= 1'b0;
      ack   <= 1'b0;
    end else if (!srst_n) begin
      cod_q <= RST_COD;
      dly_q <= RST_DLY;
      tgt   <= RST_DLY;
      req_d <= 1'b0;
      pend  <= 1'b0;
      ack   <= 1'b0;
    end else begin
      if (req_s != req_d) begin
        req_d <= req_s;
        cod_q <= sent_c;
        tgt   <= sent_d;
        pend  <= 1'b1;
      end else if (pend && dly_q == tgt) begin
        ack   <= req_d;
        pend  <= 1'b0;
      end
      if (dly_q < tgt)      dly_q <= dly_q + 7'd1;
      else if (dly_q > tgt) dly_q <= dly_q - 7'd1;
    end

endmodule
