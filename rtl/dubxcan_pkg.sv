// ============================================================================
// dubxcan_pkg -- constants shared by the logic, the model and the benches
// ============================================================================
// Lint: the model and the benches read constants the logic does not use.
/* verilator lint_off UNUSEDPARAM */
package dubxcan_pkg;

  // ---- lanes ------------------------------------------------------------------------
  localparam int NLANE       = 8;

  // ---- modes (design review N4: one boost code per mode, every corner) --------------
  localparam logic       MODE_LONG   = 1'b0;
  localparam logic       MODE_SHORT  = 1'b1;
  localparam logic [2:0] BOOST_LONG  = 3'd5;
  localparam logic [2:0] BOOST_SHORT = 3'd1;

  // ---- a lane's codes as dxc_code_xfer carries them, and their reset ----------------
  localparam int            COD_W   = 51;
  localparam logic [50:0]   COD_RST = {BOOST_LONG, 48'd0};

  // ---- start codes of training, per mode --------------------------------------------
  // tap: signed, -63..63 (magnitude on tap, sign on tap_s); levels: both signs
  localparam logic [5:0] WGT_START_LONG  = 6'd24;
  localparam logic [5:0] WGT_START_SHORT = 6'd10;
  localparam logic [6:0] TAP_START_LONG  = 7'sd0;
  localparam logic [6:0] TAP_START_SHORT = 7'sd0;
  localparam logic [7:0] LVL_START_LONG  = 8'd128;
  localparam logic [7:0] LVL_START_SHORT = 8'd96;
  localparam logic [6:0] DLY_START_LONG  = 7'd64;
  localparam logic [6:0] DLY_START_SHORT = 7'd64;

  // ---- codes at reset ---------------------------------------------------------------
  localparam logic [6:0] DLY_RESET       = 7'd64;

  // ---- training constants (words: one 16-bit word a clk cycle) ----------------------
  localparam int BLANK_WORDS = 5;    // checker and samples blanked after a code transfer
  localparam int CAL_WORDS   = 32;   // words counted at each trim trial
  localparam int LOCK_WORDS  = 8;    // consecutive PRBS-consistent words to lock
  localparam int LOCK_WAIT   = 16;   // words waited for lock at one delay code
  localparam int LOST_WORDS  = 8;    // consecutive words with errors to lose lock
  localparam int SCAN_WORDS  = 8;    // words observed at one delay code when centring
  localparam int PHASE_WORDS = 64;   // words of one level-sign phase
  localparam int CONV_RANGE  = 4;    // code span of a settled window of 8 updates

  // ---- PRBS7, x^7 + x^6 + 1 ---------------------------------------------------------
  // State s holds the next seven bits, s[6] first; a step shifts left and enters
  // s[6] ^ s[5] at s[0] (benches/lanelib.py, prbs7). Lane i starts PRBS_STEP * i bits
  // after lane 0, so a neighbour's state is a fixed linear map of a lane's own.
  localparam logic [6:0] PRBS_SEED0 = 7'h7F;
  localparam int         PRBS_STEP  = 32;

  function automatic logic [6:0] prbs_adv(input logic [6:0] s, input int n);
    logic [6:0] t;
    t = s;
    for (int k = 0; k < n; k++) t = {t[5:0], t[6] ^ t[5]};
    return t;
  endfunction

  function automatic logic [6:0] lane_seed(input int i);
    return prbs_adv(PRBS_SEED0, (PRBS_STEP * i) % 127);
  endfunction

  // columns of the map "advance n bits", 7 bits each, column b at [7*b +: 7]
  function automatic logic [48:0] prbs_cols(input int n);
    logic [48:0] c;
    for (int b = 0; b < 7; b++) c[7*b +: 7] = prbs_adv(7'(1 << b), n);
    return c;
  endfunction

  function automatic logic [6:0] prbs_mul(input logic [48:0] c, input logic [6:0] s);
    logic [6:0] t;
    t = '0;
    for (int b = 0; b < 7; b++) if (s[b]) t = t ^ c[7*b +: 7];
    return t;
  endfunction

  // the 16 bits from state s, bit 15 first
  function automatic logic [15:0] prbs_word(input logic [6:0] s);
    logic [15:0] o;
    logic [6:0]  t;
    t = s;
    for (int k = 15; k >= 0; k--) begin
      o[k] = t[6];
      t    = {t[5:0], t[6] ^ t[5]};
    end
    return o;
  endfunction

  function automatic logic [6:0] prbs_next16(input logic [6:0] s);
    return prbs_adv(s, 16);
  endfunction

  // ---- register map (byte addresses, 32-bit registers; doc/registers.md) ------------
  localparam logic [11:0] A_ID        = 12'h000;
  localparam logic [11:0] A_MODE      = 12'h004;
  localparam logic [11:0] A_CTRL      = 12'h008;
  localparam logic [11:0] A_LANE_EN   = 12'h00C;
  localparam logic [11:0] A_STATUS    = 12'h010;
  localparam logic [11:0] A_DLY_STEP  = 12'h014;
  localparam logic [11:0] A_LVL_RATIO = 12'h018;
  localparam logic [11:0] A_LMS_TH    = 12'h01C;
  localparam logic [11:0] A_TO1       = 12'h020;   // TO1..TO5 at 0x020..0x030
  localparam logic [11:0] A_UI_CODES  = 12'h034;
  localparam logic [11:0] A_LANE0     = 12'h100;   // lane i at 0x100 + 0x20 i
  localparam logic [4:0]  L_CODES     = 5'h00;
  localparam logic [4:0]  L_TRIMS     = 5'h04;
  localparam logic [4:0]  L_LEVELS    = 5'h08;
  localparam logic [4:0]  L_STAT      = 5'h0C;
  localparam logic [4:0]  L_ERRCNT    = 5'h10;
  localparam logic [4:0]  L_BITCNT    = 5'h14;
  localparam logic [4:0]  L_CALTRIM   = 5'h18;

  localparam logic [31:0] ID_VALUE      = 32'h4458_0100;
  localparam logic [3:0]  DLY_STEP_RST  = 4'd4;      // about 0.1 UI
  localparam logic [7:0]  LVL_RATIO_RST = 8'h40;     // level LSB / trim LSB, U2.6: 1.0
  localparam logic [6:0]  UI_CODES_RST  = 7'd83;     // one UI in delay codes at fast
  localparam logic [7:0]  TH_TW_RST     = 8'd4;      // tap and weight: signs a step
  localparam logic [7:0]  TH_LVL_RST    = 8'd4;      // levels: signs a step
  localparam logic [19:0] TO1_RST       = 20'd2000;  // calibration, cycles
  localparam logic [19:0] TO2_RST       = 20'd4000;  // lock and alignment
  localparam logic [19:0] TO3_RST       = 20'd8000;  // LMS
  localparam logic [19:0] TO4_RST       = 20'd6000;  // centring
  localparam logic [19:0] TO5_RST       = 20'd6000;  // final pass

endpackage
/* verilator lint_on UNUSEDPARAM */
