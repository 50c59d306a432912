// ============================================================================
// dxc_lane -- one lane of the logic: ck200 side, checker, LMS, sequencer
// ============================================================================
module dxc_lane (
  input  logic         clk,
  input  logic         rst_n,
  // ---- neighbours: a lane on each side, tied at the lane's place ----------------------
  input  logic         has_l,
  input  logic         has_r,
  // ---- configuration ----------------------------------------------------------------
  input  logic         mode,
  input  logic [3:0]   dly_step,
  input  logic [7:0]   ratio,
  input  logic [6:0]   ui_codes,
  input  logic [99:0]  to_all,
  input  logic [7:0]   th_tw,
  input  logic [7:0]   th_lvl,
  input  logic         start,
  input  logic         clr_cnt,
  input  logic         wr_codes,
  input  logic         wr_trims,
  input  logic         wr_levels,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]  wdata,         // bits 31:30 and 23 reserved (refused by dxc_regs)
  /* verilator lint_on UNUSEDSIGNAL */
  // ---- the lane, ck200 domain -------------------------------------------------------
  input  logic         ck200,
  input  logic [3:0]   rx_qe,
  input  logic [3:0]   rx_qo,
  input  logic         rx_qee,
  input  logic         rx_qoe,
  output logic [2:0]   boost_q,
  output logic         cal_q,
  output logic [5:0]   wgt_q,
  output logic [5:0]   tap_q,
  output logic         tap_s_q,
  output logic [6:0]   dly_q,
  output logic [5:0]   trim_de_q,
  output logic [5:0]   trim_ee_q,
  output logic [5:0]   trim_do_q,
  output logic [5:0]   trim_eo_q,
  output logic [7:0]   lvl_q,
  output logic         lvl_se_q,
  output logic         lvl_so_q,
  // ---- read back --------------------------------------------------------------------
  input  logic [2:0]   rd_sel,        // word of the lane's register window
  output logic [31:0]  rd_word,
  output logic         finished,
  output logic         locked,
  output logic         flag
);

  import dubxcan_pkg::*;

  // read window
  logic [31:0] rd_codes, rd_trims, rd_levels, rd_stat, rd_errcnt, rd_bitcnt, rd_caltrim;

  // ---- ck200 side: reset, 2:1 stage, FIFO, codes ------------------------------------
  logic        rst200_n, fwen, wvalid;
  logic [19:0] fwdata, word;
  logic [COD_W-1:0] cod, cod_q;
  logic [6:0]  dly;
  logic        busy, xdone, match;

  dxc_rst_sync u_rst (.clk(ck200), .rst_n(rst_n), .rst_n_q(rst200_n));

  dxc_gear u_gear (
    .ck200(ck200), .rst_n(rst_n), .srst_n(rst200_n), .rx_qe(rx_qe), .rx_qo(rx_qo),
    .rx_qee(rx_qee), .rx_qoe(rx_qoe), .wen(fwen), .wdata(fwdata));

  dxc_afifo #(.W(20), .AW(3)) u_fifo (
    .wclk(ck200), .wrst_n(rst_n), .wsrst_n(rst200_n), .wen(fwen), .wdata(fwdata),
    .rclk(clk), .rrst_n(rst_n), .rvalid(wvalid), .rdata(word));

  dxc_code_xfer #(.W(COD_W), .RST_COD(COD_RST), .RST_DLY(DLY_RESET)) u_xfer (
    .clk(clk), .rst_n(rst_n), .cod(cod), .dly(dly), .busy(busy), .done(xdone), .match(match),
    .ck200(ck200), .srst_n(rst200_n), .cod_q(cod_q), .dly_q(dly_q));

  assign {boost_q, cal_q, wgt_q, tap_q, tap_s_q, trim_de_q, trim_ee_q, trim_do_q, trim_eo_q,
          lvl_q, lvl_se_q, lvl_so_q} = cod_q;

  // ---- blanking after each transfer (design review R4) ------------------------------
  logic [4:0] bcnt;
  logic       blank, settled;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)           bcnt <= '0;
    else if (xdone)       bcnt <= 5'(BLANK_WORDS);
    else if (wvalid && bcnt != '0) bcnt <= bcnt - 5'd1;

  assign blank   = busy || bcnt != '0;
  assign settled = !busy && match && bcnt == '0;

  // ---- checker ----------------------------------------------------------------------
  logic        swap, clean0, clean1, acq, clr_t;
  logic [15:0] ref_d;
  logic [3:0]  err;
  logic [6:0]  ref_s;

  dxc_prbs_chk u_chk (
    .clk(clk), .rst_n(rst_n), .valid(wvalid), .word(word), .blank(blank), .acq(acq),
    .clr(clr_t || clr_cnt), .locked(locked), .swap(swap), .clean0(clean0), .clean1(clean1),
    .err(err), .ref_s(ref_s), .ref_d(ref_d), .errcnt(rd_errcnt), .bitcnt(rd_bitcnt));

  // ---- LMS --------------------------------------------------------------------------
  logic               run, en_lvl, en_tw, phase, lms_clear;
  logic               t_load_tw, t_load_lvl, load_tw, load_lvl;
  logic signed [6:0]  t_tap_ld, tap_ld, tap;
  logic [5:0]         t_wgt_ld, wgt_ld, wgt;
  logic [7:0]         t_lvp_ld, t_lvn_ld, lvp_ld, lvn_ld, lv_p, lv_n;
  logic               near_t, near_w, near_lp, near_ln, conv_t, conv_w, conv_lp, conv_ln, rail_t, rail_w, rail_l;

  assign load_tw  = t_load_tw || wr_codes;
  assign tap_ld   = wr_codes ? (wdata[14] ? -$signed({1'b0, wdata[13:8]}) : $signed({1'b0, wdata[13:8]}))
                             : t_tap_ld;
  assign wgt_ld   = wr_codes ? wdata[5:0] : t_wgt_ld;
  assign load_lvl = t_load_lvl || wr_levels;
  assign lvp_ld   = wr_levels ? wdata[7:0]  : t_lvp_ld;
  assign lvn_ld   = wr_levels ? wdata[15:8] : t_lvn_ld;

  dxc_lms u_lms (
    .clk(clk), .rst_n(rst_n), .has_l(has_l), .has_r(has_r),
    .run(run), .en_lvl(en_lvl), .en_tw(en_tw), .phase(phase),
    .clear(lms_clear), .th_tw(th_tw), .th_lvl(th_lvl),
    .load_tw(load_tw), .tap_ld(tap_ld), .wgt_ld(wgt_ld),
    .load_lvl(load_lvl), .lvp_ld(lvp_ld), .lvn_ld(lvn_ld),
    .v(wvalid && locked && settled), .ref_d(ref_d), .ref_s(ref_s), .err(err),
    .tap(tap), .wgt(wgt), .lv_p(lv_p), .lv_n(lv_n),
    .near_t(near_t), .near_w(near_w), .near_lp(near_lp), .near_ln(near_ln),
    .conv_t(conv_t), .conv_w(conv_w), .conv_lp(conv_lp), .conv_ln(conv_ln),
    .rail_t(rail_t), .rail_w(rail_w), .rail_l(rail_l));

  // ---- sequencer --------------------------------------------------------------------
  logic        cal, lvl_s, cal_fail, lvl_ovr, ovr_src_w, ovr_src_t, ovr, rail3;
  logic [5:0]  trim_de, trim_ee, trim_do, trim_eo, cal_de, cal_do;
  logic [7:0]  lvl;
  logic [2:0]  step;
  logic [4:0]  to_flag;

  dxc_lane_train u_train (
    .clk(clk), .rst_n(rst_n), .mode(mode), .dly_step(dly_step), .ratio(ratio), .ui_codes(ui_codes),
    .to_all(to_all), .start(start), .has_nb(has_l || has_r), .wgt(wgt),
    .wr_codes(wr_codes), .wr_trims(wr_trims), .wdly(wdata[22:16]),
    .wtrims({wdata[29:24], wdata[21:16], wdata[13:8], wdata[5:0]}),
    .wvalid(wvalid), .word(word), .settled(settled), .locked(locked),
    .clean0(clean0), .clean1(clean1),
    .lv_p(lv_p), .lv_n(lv_n),
    .near_t(near_t), .near_w(near_w), .near_lp(near_lp), .near_ln(near_ln),
    .conv_t(conv_t), .conv_w(conv_w), .conv_lp(conv_lp), .conv_ln(conv_ln),
    .rail_t(rail_t), .rail_w(rail_w), .rail_l(rail_l),
    .cal(cal), .trim_de(trim_de), .trim_ee(trim_ee), .trim_do(trim_do), .trim_eo(trim_eo),
    .dly(dly), .lvl(lvl), .lvl_s(lvl_s),
    .run(run), .en_lvl(en_lvl), .en_tw(en_tw), .phase(phase), .lms_clear(lms_clear),
    .load_tw(t_load_tw), .tap_ld(t_tap_ld), .wgt_ld(t_wgt_ld),
    .load_lvl(t_load_lvl), .lvp_ld(t_lvp_ld), .lvn_ld(t_lvn_ld),
    .acq(acq), .clr_cnt(clr_t),
    .step(step), .to_flag(to_flag), .ovr(ovr), .rail3(rail3), .cal_fail(cal_fail), .lvl_ovr(lvl_ovr),
    .ovr_src_w(ovr_src_w), .ovr_src_t(ovr_src_t), .finished(finished),
    .cal_de(cal_de), .cal_do(cal_do));

  // ---- the codes to the lane --------------------------------------------------------
  logic [5:0] tap_mag;
  logic       tap_neg;

  assign tap_neg = tap[6];
  assign tap_mag = tap_neg ? 6'(-tap) : tap[5:0];
  assign cod = {(mode ? BOOST_SHORT : BOOST_LONG), cal, wgt, tap_mag, tap_neg,
                trim_de, trim_ee, trim_do, trim_eo, lvl, lvl_s, lvl_s};

  // ---- read back --------------------------------------------------------------------
  assign rd_codes   = {9'd0, dly, 1'b0, tap_neg, tap_mag, 2'd0, wgt};
  assign rd_trims   = {2'd0, trim_eo, 2'd0, trim_do, 2'd0, trim_ee, 2'd0, trim_de};
  assign rd_levels  = {16'd0, lv_n, lv_p};
  assign rd_stat    = {5'd0, step, step == 3'd7, step == 3'd6, swap, locked, 3'd0, cal_fail,
                       3'd0, lvl_ovr, rail3, ovr_src_t, ovr_src_w, ovr, 3'd0, to_flag};
  assign rd_caltrim = {18'd0, cal_do, 2'd0, cal_de};

  // ---- read window: the seven words in the order of their offsets ---------------------
  always_comb
    case (rd_sel)
      3'd0:    rd_word = rd_codes;
      3'd1:    rd_word = rd_trims;
      3'd2:    rd_word = rd_levels;
      3'd3:    rd_word = rd_stat;
      3'd4:    rd_word = rd_errcnt;
      3'd5:    rd_word = rd_bitcnt;
      3'd6:    rd_word = rd_caltrim;
      default: rd_word = '0;
    endcase
  assign flag       = (|to_flag) || ovr || cal_fail || lvl_ovr;

endmodule
