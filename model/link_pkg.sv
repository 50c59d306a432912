// ============================================================================
// link_pkg -- the link's measured parameters, the test cases and the sent bits
// ============================================================================
// Parameter file: doc/interfaces.md, "The model's parameters". Cases file: one
// key a line with one value per lane (lane 0 first), every key required:
//   slicer_de_mv slicer_ee_mv slicer_do_mv slicer_eo_mv   slicer offsets, mV at y
//   frontend_mv   ctle offset at y, seen in calibration
//   pad_mv        vmid and driver asymmetry at y, not seen in calibration (R5)
//   dead          1: no signal at the lane's input (its tap, offsets and noise remain)
//   coupling      scale of the lane's coupling paths (see lane_rx)
//   skew_ps       lane's sampling-clock skew
//   noise_mv      rms noise at y
package link_pkg;
  import keyfile_pkg::*;

  // ---- sizes ----------------------------------------------------------------------
  localparam int  NLANE = 8;
  localparam int  NPMAX = 8192;           // points of a pulse, at most
  localparam int  NHIST = 512;            // sent bits kept a lane (9-bit index)
  localparam int  NKMAX = 1024;           // points of the kickback, at most
  localparam real UI_PS = 625.0;          // clk period / 16 bits

  // ---- parameter file ---------------------------------------------------------------
  string pfile;
  string corner;
  string channel;
  int    boost;
  real   grid_ps;
  real   inv_grid;
  int    npts;
  real   pulse      [5][NPMAX];          // [D+2][k] V at the even summer, t = k*grid_ps
  real   branch     [5][NPMAX];          // the canceller's share at weight code 32
  real   wlaw       [64];
  real   main_gain  [64];                 // the main path's gain over code 0 (D4)
  real   kick_t0_ps;                      // the slicers' kickback around the instant (D5)
  int    kick_n;
  real   kick_c     [NKMAX];              // both slicers, not following the decisions
  real   kick_s     [NKMAX];              // one slicer, times its decision (+-1)
  real   tap_v      [64];
  real   tap_settle;
  real   lsb_trim_v;
  real   lsb_level_v;
  real   dly_ps     [128];
  real   odd_ps;

  // ---- cases file (V and ps) ----------------------------------------------------------
  string cfile;
  real   off_de     [NLANE];
  real   off_ee     [NLANE];
  real   off_do     [NLANE];
  real   off_eo     [NLANE];
  real   off_fe     [NLANE];
  real   off_pad    [NLANE];
  bit    dead       [NLANE];
  real   coupling   [NLANE];
  real   skew_ps    [NLANE];
  real   noise_v    [NLANE];
  longint unsigned seed;

  // ---- sent bits: bit n of lane j launched at t_first + n*UI ------------------------
  bit      tx_bits  [NLANE][NHIST];
  longint  n_sent;                        // bits latched so far, per lane
  real     t_first;                       // launch of bit 0 (first clk edge), ps
  bit      tx_started;
  bit      ready;

  // ---- eye capture, asked for by the harness --------------------------------------------
  bit      eye_req;
  string   eye_prefix;
  int      eye_n;
  bit      eye_done   [NLANE];

  // ---- per-lane counts, printed by the harness -----------------------------------------
  longint  n_samples    [NLANE];
  int      dly_jumps    [NLANE];          // delay code moved more than one LSB in a ck200 cycle
  longint  boost_wrong  [NLANE];          // samples taken at a boost other than the file's
  int      eye_moved    [NLANE];          // codes changed while the eye was captured

  // ---- parameter file ---------------------------------------------------------------------
  function automatic void read_params(string path);
    keyfile f;
    keyline kl;
    string  dk;
    f = new(path, "parameter");
    f.compound.push_back("pulse");
    f.compound.push_back("branch");
    f.read();
    pfile   = path;
    corner  = f.text("corner");
    channel = f.text("channel");
    if (channel != "long" && channel != "short")
      $fatal(1, "model: parameter file '%s': channel '%s', needs long or short", path, channel);
    boost   = f.whole("boost", 0, 7);
    if (f.num("ui_ps") != UI_PS)
      $fatal(1, "model: parameter file '%s': ui_ps %g, the link's UI is %g", path, f.num("ui_ps"), UI_PS);
    grid_ps = f.num("grid_ps");
    if (grid_ps <= 0.0 || grid_ps > 50.0)
      $fatal(1, "model: parameter file '%s': grid_ps %g outside (0, 50]", path, grid_ps);
    inv_grid = 1.0 / grid_ps;
    npts    = f.whole("npts", 16, NPMAX);
    for (int d = -2; d <= 2; d++) begin
      dk = $sformatf("%0d", d);
      kl = f.get({"pulse ", dk}, npts);
      for (int k = 0; k < npts; k++) pulse[d + 2][k] = f.num_at(kl, k);
      kl = f.get({"branch ", dk}, npts);
      for (int k = 0; k < npts; k++) branch[d + 2][k] = f.num_at(kl, k);
    end
    kl = f.get("wlaw", 64);
    for (int k = 0; k < 64; k++) wlaw[k] = f.num_at(kl, k);
    kl = f.get("main_gain", 64);
    for (int k = 0; k < 64; k++) begin
      main_gain[k] = f.num_at(kl, k);
      if (main_gain[k] <= 0.0 || main_gain[k] > 2.0)
        $fatal(1, "model: parameter file '%s': main_gain[%0d] = %g outside (0, 2]", path, k, main_gain[k]);
    end
    kick_t0_ps = f.num("kick_t0_ps");
    kick_n     = f.whole("kick_n", 2, NKMAX);
    if (kick_t0_ps > 0.0 || kick_t0_ps + real'(kick_n - 1) * grid_ps < 0.0)
      $fatal(1, "model: parameter file '%s': the kickback window does not hold the instant", path);
    kl = f.get("kick_c", kick_n);
    for (int k = 0; k < kick_n; k++) kick_c[k] = f.num_at(kl, k);
    kl = f.get("kick_s", kick_n);
    for (int k = 0; k < kick_n; k++) kick_s[k] = f.num_at(kl, k);
    kl = f.get("tap_v", 64);
    for (int k = 0; k < 64; k++) tap_v[k] = f.num_at(kl, k);
    kl = f.get("dly_ps", 128);
    for (int k = 0; k < 128; k++) dly_ps[k] = f.num_at(kl, k);
    tap_settle  = f.num("tap_settle");
    lsb_trim_v  = f.num("lsb_trim_v");
    lsb_level_v = f.num("lsb_level_v");
    odd_ps      = f.num("odd_ps");
    if (tap_settle <= 0.0 || tap_settle > 1.5)
      $fatal(1, "model: parameter file '%s': tap_settle %g outside (0, 1.5]", path, tap_settle);
    if (lsb_trim_v <= 0.0 || lsb_trim_v > 0.02 || lsb_level_v <= 0.0 || lsb_level_v > 0.02)
      $fatal(1, "model: parameter file '%s': an LSB outside (0, 20 mV]", path);
    if (odd_ps < 0.5 * UI_PS || odd_ps > 1.5 * UI_PS)
      $fatal(1, "model: parameter file '%s': odd_ps %g, needs about one UI", path, odd_ps);
    for (int k = 0; k < 128; k++)
      if (dly_ps[k] <= 0.0)
        $fatal(1, "model: parameter file '%s': dly_ps[%0d] = %g is not after the launch", path, k, dly_ps[k]);
    f.check_all_used();
  endfunction

  // ---- cases file ---------------------------------------------------------------------------
  function automatic void lane_values(keyfile f, string key, real scale, output real v[NLANE]);
    keyline kl;
    kl = f.get(key, NLANE);
    for (int i = 0; i < NLANE; i++) v[i] = scale * f.num_at(kl, i);
  endfunction

  function automatic void read_cases(string path);
    keyfile f;
    real    v[NLANE];
    f = new(path, "cases");
    f.read();
    cfile = path;
    lane_values(f, "slicer_de_mv", 1e-3, off_de);
    lane_values(f, "slicer_ee_mv", 1e-3, off_ee);
    lane_values(f, "slicer_do_mv", 1e-3, off_do);
    lane_values(f, "slicer_eo_mv", 1e-3, off_eo);
    lane_values(f, "frontend_mv",  1e-3, off_fe);
    lane_values(f, "pad_mv",       1e-3, off_pad);
    lane_values(f, "coupling",     1.0,  coupling);
    lane_values(f, "skew_ps",      1.0,  skew_ps);
    lane_values(f, "noise_mv",     1e-3, noise_v);
    lane_values(f, "dead",         1.0,  v);
    for (int i = 0; i < NLANE; i++) begin
      if (v[i] != 0.0 && v[i] != 1.0)
        $fatal(1, "model: cases file '%s': dead of lane %0d is %g, needs 0 or 1", path, i, v[i]);
      dead[i] = v[i] == 1.0;
      if (coupling[i] < 0.0 || coupling[i] > 10.0)
        $fatal(1, "model: cases file '%s': coupling of lane %0d is %g, outside 0..10", path, i, coupling[i]);
      if (noise_v[i] < 0.0)
        $fatal(1, "model: cases file '%s': noise of lane %0d is negative", path, i);
      if (skew_ps[i] < -UI_PS || skew_ps[i] > UI_PS)
        $fatal(1, "model: cases file '%s': skew of lane %0d is %g ps, outside one UI", path, i, skew_ps[i]);
    end
    f.check_all_used();
  endfunction

  // ---- the kickback at tau (ps from the sampling instant), decisions sd, se of +-1 ------------
  function automatic real kick(real tau, real sd, real se);
    real u, f;
    int  k;
    u = (tau - kick_t0_ps) / grid_ps;
    if (u < 0.0 || u >= real'(kick_n - 1)) return 0.0;
    k = $rtoi(u);
    f = u - real'(k);
    return kick_c[k] + f * (kick_c[k + 1] - kick_c[k]) + (sd + se) * (kick_s[k] + f * (kick_s[k + 1] - kick_s[k]));
  endfunction

  // ---- linear interpolation of a pulse at t (ps from the launch edge) ------------------------
  function automatic real at(int d, real t, bit br);
    real u, f;
    int  k;
    u = t / grid_ps;
    if (u < 0.0 || u >= real'(npts - 1)) return 0.0;
    k = $rtoi(u);
    f = u - real'(k);
    if (br) return branch[d + 2][k] * (1.0 - f) + branch[d + 2][k + 1] * f;
    return pulse[d + 2][k] * (1.0 - f) + pulse[d + 2][k + 1] * f;
  endfunction

endpackage
