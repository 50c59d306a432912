// ============================================================================
// dubxcan_logic -- the slice's logic: lanes, PRBS7 transmitters, registers
// ============================================================================
module dubxcan_logic #(parameter int N = 8) (
  input  logic            clk, rst_n,
  // APB (clk domain): 12-bit byte address, 32-bit data
  input  logic            psel, penable, pwrite,
  input  logic [11:0]     paddr,
  input  logic [31:0]     pwdata,
  output logic [31:0]     prdata,
  output logic            pready, pslverr,
  // lanes
  input  logic [N-1:0]    ck200,
  input  logic [N*4-1:0]  rx_qe, rx_qo,
  input  logic [N-1:0]    rx_qee, rx_qoe,
  output logic [N*3-1:0]  boost,
  output logic [N-1:0]    cal, tap_s, lvl_se, lvl_so,
  output logic [N*6-1:0]  wgt, tap, trim_de, trim_ee, trim_do, trim_eo,
  output logic [N*7-1:0]  dly,
  output logic [N*8-1:0]  lvl,
  output logic [N*16-1:0] tx_word,
  output logic            irq            // training done or a flag raised
);

  import dubxcan_pkg::*;

  // ---- register block and sequencer -------------------------------------------------
  logic            mode, start, clr_cnt, clr_done, reg_err, busy, done;
  logic [N-1:0]    lane_en, lane_start, lane_fin, lane_lock, lane_flag;
  logic [N-1:0]    wr_codes, wr_trims, wr_levels;
  logic [31:0]     wr_data;
  logic [2:0]      rd_sel;
  logic [3:0]      dly_step;
  logic [7:0]      ratio, th_tw, th_lvl;
  logic [6:0]      ui_codes;
  logic [99:0]     to_all;
  logic [N*32-1:0] rd_lane;

  dxc_regs #(.N(N)) u_regs (
    .clk(clk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .mode(mode), .lane_en(lane_en), .dly_step(dly_step), .ratio(ratio), .ui_codes(ui_codes),
    .th_tw(th_tw), .th_lvl(th_lvl), .to_all(to_all),
    .start(start), .clr_cnt(clr_cnt), .clr_done(clr_done),
    .wr_codes(wr_codes), .wr_trims(wr_trims), .wr_levels(wr_levels), .wr_data(wr_data),
    .reg_err(reg_err),
    .busy(busy), .done(done), .lane_fin(lane_fin), .lane_lock(lane_lock), .lane_flag(lane_flag),
    .rd_sel(rd_sel), .rd_lane(rd_lane));

  dxc_seq #(.N(N)) u_seq (
    .clk(clk), .rst_n(rst_n), .start(start), .clr_done(clr_done), .lane_en(lane_en),
    .lane_fin(lane_fin), .lane_flag(lane_flag), .reg_err(reg_err),
    .lane_start(lane_start), .busy(busy), .done(done), .irq(irq));

  // ---- lanes ------------------------------------------------------------------------
  for (genvar i = 0; i < N; i++) begin : g_lane
    dxc_prbs_gen #(.SEED(lane_seed(i))) u_tx (
      .clk(clk), .rst_n(rst_n), .word(tx_word[16*i +: 16]));

    dxc_lane u_lane (
      .clk(clk), .rst_n(rst_n), .has_l(1'(i > 0)), .has_r(1'(i < N - 1)),
      .mode(mode), .dly_step(dly_step), .ratio(ratio), .ui_codes(ui_codes), .to_all(to_all),
      .th_tw(th_tw), .th_lvl(th_lvl), .start(lane_start[i]), .clr_cnt(clr_cnt),
      .wr_codes(wr_codes[i]), .wr_trims(wr_trims[i]), .wr_levels(wr_levels[i]), .wdata(wr_data),
      .ck200(ck200[i]), .rx_qe(rx_qe[4*i +: 4]), .rx_qo(rx_qo[4*i +: 4]),
      .rx_qee(rx_qee[i]), .rx_qoe(rx_qoe[i]),
      .boost_q(boost[3*i +: 3]), .cal_q(cal[i]), .wgt_q(wgt[6*i +: 6]), .tap_q(tap[6*i +: 6]),
      .tap_s_q(tap_s[i]), .dly_q(dly[7*i +: 7]),
      .trim_de_q(trim_de[6*i +: 6]), .trim_ee_q(trim_ee[6*i +: 6]),
      .trim_do_q(trim_do[6*i +: 6]), .trim_eo_q(trim_eo[6*i +: 6]),
      .lvl_q(lvl[8*i +: 8]), .lvl_se_q(lvl_se[i]), .lvl_so_q(lvl_so[i]),
      .rd_sel(rd_sel), .rd_word(rd_lane[32*i +: 32]),
      .finished(lane_fin[i]), .locked(lane_lock[i]), .flag(lane_flag[i]));
  end

endmodule
