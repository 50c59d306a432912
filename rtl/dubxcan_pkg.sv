// ============================================================================
// dubxcan_pkg -- constants shared by the logic, the model and the benches
// ============================================================================
package dubxcan_pkg;

  // ---- lanes -----------------------------------------------------------------
  localparam int NLANE       = 8;

  // ---- modes (design review N4: one boost code per mode, every corner) --------
  localparam logic       MODE_LONG   = 1'b0;
  localparam logic       MODE_SHORT  = 1'b1;
  localparam logic [2:0] BOOST_LONG  = 3'd5;
  localparam logic [2:0] BOOST_SHORT = 3'd1;

endpackage
