// ============================================================================
// dxc_regs -- APB register block (doc/registers.md)
// ============================================================================
// No wait states. A write that is out of range (a bit beyond a field, a value
// beyond a field's range, a read-only or unknown address) is refused: pslverr,
// the sticky REG_ERR flag, and nothing else changes. A read of an unknown address
// gives 0 with pslverr.
module dxc_regs #(
  parameter int N = 8
) (
  input  logic            clk,
  input  logic            rst_n,
  // ---- APB --------------------------------------------------------------------------
  input  logic            psel,
  input  logic            penable,
  input  logic            pwrite,
  input  logic [11:0]     paddr,
  input  logic [31:0]     pwdata,
  output logic [31:0]     prdata,
  output logic            pready,
  output logic            pslverr,
  // ---- configuration ----------------------------------------------------------------
  output logic            mode,
  output logic [N-1:0]    lane_en,
  output logic [3:0]      dly_step,
  output logic [7:0]      ratio,
  output logic [6:0]      ui_codes,
  output logic [7:0]      th_tw,
  output logic [7:0]      th_lvl,
  output logic [99:0]     to_all,
  output logic            start,      // pulse
  output logic            clr_cnt,    // pulse
  output logic            clr_done,   // pulse
  output logic [N-1:0]    wr_codes,
  output logic [N-1:0]    wr_trims,
  output logic [N-1:0]    wr_levels,
  output logic [31:0]     wr_data,    // with the three above
  output logic            reg_err,
  // ---- status -----------------------------------------------------------------------
  input  logic            busy,
  input  logic            done,
  input  logic [N-1:0]    lane_fin,
  input  logic [N-1:0]    lane_lock,
  input  logic [N-1:0]    lane_flag,
  output logic [2:0]      rd_sel,     // each lane's word to read: paddr[4:2], held
  input  logic [N*32-1:0] rd_lane     // each lane's word at rd_sel
);

  import dubxcan_pkg::*;

  logic        acc_w, acc_r, is_lane, known, wr_ok;
  logic [2:0]  li;
  logic [4:0]  lo;
  logic [31:0] rd;
  logic [7:0]  fin8, lock8;

  assign pready  = 1'b1;
  assign acc_w   = psel && penable && pwrite;
  assign acc_r   = psel && penable && !pwrite;
  assign is_lane = paddr[11:8] == A_LANE0[11:8] && int'(paddr[7:5]) < N;
  assign li      = paddr[7:5];
  assign lo      = paddr[4:0];

  assign fin8  = 8'(lane_fin);
  assign lock8 = 8'(lane_lock);

  // ---- decode: known address, read value, write in range ----------------------------
  logic        z31_1, z31_2, z31_4, z31_7, z31_8, z31_16, z31_20;
  logic        nz3_0, nz6_0, nz7_0, nz15_8, nz19_0;
  logic        ok_codes, ok_trims, ok_status, ok_en;
  logic [31:0] rd_w;
  logic [19:0] to1, to2, to3, to4, to5;

  assign z31_1     = pwdata[31:1]  == '0;
  assign z31_2     = pwdata[31:2]  == '0;
  assign z31_4     = pwdata[31:4]  == '0;
  assign z31_7     = pwdata[31:7]  == '0;
  assign z31_8     = pwdata[31:8]  == '0;
  assign z31_16    = pwdata[31:16] == '0;
  assign z31_20    = pwdata[31:20] == '0;
  assign nz3_0     = pwdata[3:0]   != '0;
  assign nz6_0     = pwdata[6:0]   != '0;
  assign nz7_0     = pwdata[7:0]   != '0;
  assign nz15_8    = pwdata[15:8]  != '0;
  assign nz19_0    = pwdata[19:0]  != '0;
  assign ok_codes  = (pwdata & ~32'h007F_7F3F) == '0;
  assign ok_trims  = (pwdata & ~32'h3F3F_3F3F) == '0;
  assign ok_status = (pwdata & ~32'h0000_0006) == '0;
  assign ok_en     = (pwdata >> N) == '0;
  assign {to5, to4, to3, to2, to1} = to_all;
  // The address is held from the setup phase, so that a read's way through the lanes
  // starts at a flop, not at paddr's pin.
  logic [2:0] li_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      li_q   <= '0;
      rd_sel <= '0;
    end else if (psel && !penable) begin
      li_q   <= li;
      rd_sel <= lo[4:2];
    end

  assign rd_w = rd_lane[32*li_q +: 32];

  always_comb begin
    known = 1'b1;
    wr_ok = 1'b0;
    rd    = '0;
    if (is_lane) begin
      case (lo)
        L_CODES:   begin rd = rd_w; wr_ok = ok_codes; end
        L_TRIMS:   begin rd = rd_w; wr_ok = ok_trims; end
        L_LEVELS:  begin rd = rd_w; wr_ok = z31_16;   end
        L_STAT:    rd = rd_w;
        L_ERRCNT:  rd = rd_w;
        L_BITCNT:  rd = rd_w;
        L_CALTRIM: rd = rd_w;
        default:   known = 1'b0;
      endcase
    end else begin
      case (paddr)
        A_ID:        rd = ID_VALUE;
        A_MODE:      begin rd = {31'd0, mode};              wr_ok = z31_1; end
        A_CTRL:      wr_ok = z31_2;
        A_LANE_EN:   begin rd = 32'(lane_en);               wr_ok = ok_en; end
        A_STATUS:    begin
          rd    = {8'd0, lock8, fin8, 4'd0, |lane_flag, reg_err, done, busy};
          wr_ok = ok_status;
        end
        A_DLY_STEP:  begin rd = {28'd0, dly_step};          wr_ok = z31_4 && nz3_0; end
        A_LVL_RATIO: begin rd = {24'd0, ratio};             wr_ok = z31_8; end
        A_LMS_TH:    begin rd = {16'd0, th_lvl, th_tw};     wr_ok = z31_16 && nz7_0 && nz15_8; end
        12'h020:     begin rd = {12'd0, to1};               wr_ok = z31_20 && nz19_0; end
        12'h024:     begin rd = {12'd0, to2};               wr_ok = z31_20 && nz19_0; end
        12'h028:     begin rd = {12'd0, to3};               wr_ok = z31_20 && nz19_0; end
        12'h02C:     begin rd = {12'd0, to4};               wr_ok = z31_20 && nz19_0; end
        12'h030:     begin rd = {12'd0, to5};               wr_ok = z31_20 && nz19_0; end
        A_UI_CODES:  begin rd = {25'd0, ui_codes};          wr_ok = z31_7 && nz6_0; end
        default:     known = 1'b0;
      endcase
    end
    if (!known) wr_ok = 1'b0;
  end

  assign prdata  = (psel && !pwrite && known) ? rd : 32'd0;
  assign pslverr = (acc_w && !wr_ok) || (acc_r && !known);

  // ---- registers --------------------------------------------------------------------
  logic do_w;
  assign do_w = acc_w && wr_ok;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode     <= MODE_LONG;
      lane_en  <= '1;
      dly_step <= DLY_STEP_RST;
      ratio    <= LVL_RATIO_RST;
      ui_codes <= UI_CODES_RST;
      th_tw    <= TH_TW_RST;
      th_lvl   <= TH_LVL_RST;
      to_all   <= {TO5_RST, TO4_RST, TO3_RST, TO2_RST, TO1_RST};
      start    <= 1'b0;
      clr_cnt  <= 1'b0;
      clr_done <= 1'b0;
      reg_err  <= 1'b0;
    end else begin
      start    <= 1'b0;
      clr_cnt  <= 1'b0;
      clr_done <= 1'b0;
      if (acc_w && !wr_ok) reg_err <= 1'b1;
      if (do_w && !is_lane) begin
        case (paddr)
          A_MODE:      mode     <= pwdata[0];
          A_CTRL:      begin start <= pwdata[0]; clr_cnt <= pwdata[1]; end
          A_LANE_EN:   lane_en  <= pwdata[N-1:0];
          A_STATUS:    begin clr_done <= pwdata[1]; if (pwdata[2]) reg_err <= 1'b0; end
          A_DLY_STEP:  dly_step <= pwdata[3:0];
          A_LVL_RATIO: ratio    <= pwdata[7:0];
          A_UI_CODES:  ui_codes <= pwdata[6:0];
          A_LMS_TH:    begin th_tw <= pwdata[7:0]; th_lvl <= pwdata[15:8]; end
          12'h020:     to_all[19:0]  <= pwdata[19:0];
          12'h024:     to_all[39:20] <= pwdata[19:0];
          12'h028:     to_all[59:40] <= pwdata[19:0];
          12'h02C:     to_all[79:60] <= pwdata[19:0];
          12'h030:     to_all[99:80] <= pwdata[19:0];
          default: ;
        endcase
      end
    end

  // ---- lane writes: strobe and data a cycle after the access ------------------------
  // Registered, so that the wires to the farthest lane have a whole period.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wr_codes  <= '0;
      wr_trims  <= '0;
      wr_levels <= '0;
      wr_data   <= '0;
    end else begin
      wr_codes  <= '0;
      wr_trims  <= '0;
      wr_levels <= '0;
      if (do_w && is_lane) begin
        wr_codes[li]  <= lo == L_CODES;
        wr_trims[li]  <= lo == L_TRIMS;
        wr_levels[li] <= lo == L_LEVELS;
        wr_data       <= pwdata;
      end
    end

endmodule
