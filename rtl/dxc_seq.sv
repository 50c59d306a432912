// ============================================================================
// dxc_seq -- training of all lanes in parallel: start, busy, done, irq
// ============================================================================
module dxc_seq #(
  parameter int N = 8
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,       // pulse from CTRL
  input  logic         clr_done,    // pulse from STATUS
  input  logic [N-1:0] lane_en,
  input  logic [N-1:0] lane_fin,    // lane done or stopped
  input  logic [N-1:0] lane_flag,
  input  logic         reg_err,
  output logic [N-1:0] lane_start,  // pulse
  output logic         busy,
  output logic         done,
  output logic         irq
);

  logic [N-1:0] run_en;
  logic         arm;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lane_start <= '0;
      run_en     <= '0;
      busy       <= 1'b0;
      arm        <= 1'b0;
      done       <= 1'b0;
      irq        <= 1'b0;
    end else begin
      lane_start <= '0;
      arm        <= 1'b0;
      if (start) begin
        lane_start <= lane_en;
        run_en     <= lane_en;
        busy       <= 1'b1;
        arm        <= 1'b1;
        done       <= 1'b0;
      end else if (busy && !arm && (lane_fin & run_en) == run_en) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else if (clr_done) begin
        done <= 1'b0;
      end
      irq <= done || reg_err || (|(lane_flag & run_en));
    end

endmodule
