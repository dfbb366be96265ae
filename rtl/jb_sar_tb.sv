// ------------------------------------------------------------------
// jb_sar_tb.sv  Self-checking bench of the SAR (jb_sar) with the replica model
// ------------------------------------------------------------------
// Icarus Verilog 13 (iverilog -g2012), on the RTL or on the synthesised cells
// (benches/jblogic.py runs both). 40 MHz clock; the replica and comparator are
// jb_rcrep_rnm. Each failure prints one line "FAIL <time>: <what>"; the last
// line is "failures = N".
//
// Plusargs: +tol_ps=N   how long an output may lag the clock edge that moves it
//                       (default 0: the RTL; jblogic.py gives the cells 1500,
//                       their flops taking 1 ns)
//           +win_tol_ps=N   the window's allowed error (default 1 ps)
//           +points=N   RC points of the sweep (default 381)
//
// What it covers, in order:
//   (f) reset: every input and all state unknown at time 0, rst_n low, clk
//       unknown, then running: an unknown output while rst_n is low fails
//       (from 2 ns, the cells' reset delay). trim passes tin while auto is
//       unknown (trim = auto ? register : tin), so trim is judged from the
//       moment auto is known, with tin still unknown.
//   (b) the conversion after rst_n's rise: done within 12 periods, the code,
//       then the timing of every conversion while the checker is armed (all but
//       the rst_n and stopped-clock cases): E0 is the rising edge after a
//       falling edge at which the SAR's start condition holds (read from its
//       synchroniser flops c1, c2, whose names survive synthesis), and
//       a start during a conversion moves the frame (a restart); rst falls only at E2, E4, E6, E8 and rises only at
//       E3.5 .. E9.5; stb rises only at E3 .. E9 and falls half a period later;
//       the window from rst's fall to stb's rise is T; trial changes only at
//       E3.5 .. E9.5 and at E10 (to 1000); done, chg and trim move only at E10
//       (done also falls at E0); rst = 1, stb = 0, trial = 1000 in the
//       preparation's and E10's low halves; 4 windows a conversion; nothing
//       moves while idle; no pulse on rst or stb is shorter than half a period.
//   (g) after done, no edge of gclk or wclk (the flops' clocks) while idle.
//   (a) the RC sweep: R * C0 scaled so that the ideal code runs from -2 to 17;
//       the expected code is the filter bank's C(k) = (0.7 + 0.04 k) C0 whose
//       cutoff 1 / (2 pi R C(k)) is nearest 20 MHz by ratio (clamped to 0..15),
//       a neighbour accepted only within 0.5% of a tie.
//   (c) cal raised again 3.5 to 15 periods after the cal that started a
//       conversion, every quarter period (restart: one done, trim unchanged until
//       the new done, the second RC's code), and rst_n pulled low at every
//       quarter period of a conversion (reset values at once, then a conversion
//       within 12 periods of the release).
//   (d) the clock stopped for 1 us mid-conversion, low and high: no done, no
//       trim change, no unknown; then the conversion finishes and a cal gives
//       the right code.
//   (e) auto = 0: trim = tin at once, no conversion on cal or rst_n, done = 0.

`timescale 1ps / 1fs

module jb_sar_tb;

  localparam real T_PS  = 25000.0;        // clock period
  localparam real PI    = 3.14159265358979323846;
  localparam real F0_HZ = 20.0e6;         // the loop's target cutoff
  localparam real R0    = 3330.0;         // nominal unit R, Ohm
  localparam real C0    = 2.5e-12;        // nominal unit C, F

  // ------------------------------------------------------------------
  // settings and failure count
  // ------------------------------------------------------------------
  integer failures = 0;
  integer tol_ps, win_tol_ps, points;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL %0.3f ns: %0s", $realtime / 1000.0, what);
  endtask

  // ------------------------------------------------------------------
  // device, model, clock
  // ------------------------------------------------------------------
  logic       clk, rst_n, cal, auto;
  logic [3:0] tin;
  logic       cmp_x;                      // 1: the bench drives cmp unknown
  wire        cmp_model, cmp;
  wire        rst, chg, stb, done;
  wire  [3:0] trial, trim;
  real        r_ohm, c0_f, vos_v, vdd_v, vc;

  assign cmp = cmp_x ? 1'bx : cmp_model;

  jb_sar dut (
    .clk(clk), .rst_n(rst_n), .cal(cal), .auto(auto), .tin(tin), .cmp(cmp),
    .rst(rst), .chg(chg), .stb(stb), .trial(trial), .trim(trim), .done(done)
  );

  jb_rcrep_rnm model (
    .r_ohm(r_ohm), .c0_f(c0_f), .vos_v(vos_v), .vdd_v(vdd_v),
    .rst(rst), .chg(chg), .stb(stb), .trial(trial), .cmp(cmp_model), .vc(vc)
  );

  // edges on a grid of half periods from time 0; clk_run = 0 holds the level
  logic clk_run;
  real  t_rise;                           // the last rising edge of clk
  always begin
    #(T_PS / 2.0);
    if (clk_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end
  always @(posedge clk) t_rise = $realtime;

  // edges of the flops' clocks, in the cells too (kept wires)
  integer gclk_edges = 0, wclk_edges = 0;
  always @(dut.gclk) gclk_edges = gclk_edges + 1;
  always @(dut.wclk) wclk_edges = wclk_edges + 1;

  integer n_done = 0, n_chg = 0, n_stb = 0;
  always @(posedge done) n_done = n_done + 1;
  always @(posedge chg)  n_chg  = n_chg + 1;
  always @(posedge stb)  n_stb  = n_stb + 1;

  // trim changes, counted once a time step
  integer n_trim = 0;
  real    t_trim = -1.0;
  always @(trim) if ($realtime != t_trim) begin
    n_trim = n_trim + 1;
    t_trim = $realtime;
  end

  // ------------------------------------------------------------------
  // unknown outputs (f, d): one failure each time an output becomes unknown
  // ------------------------------------------------------------------
  logic        xcheck;                    // judge unknown outputs
  logic        trim_free;                 // trim is not judged (auto unknown)
  logic [11:0] xwas;
  wire  [11:0] outs = {rst, chg, stb, trial, trim, done};

  function automatic logic [11:0] unknown_bits(input logic [11:0] value, input logic skip_trim);
    logic [11:0] bits;
    for (int i = 0; i < 12; i++) bits[i] = (value[i] !== 1'b0) && (value[i] !== 1'b1);
    if (skip_trim) bits[4:1] = 4'b0;
    return bits;
  endfunction

  always @(outs or xcheck or trim_free) begin
    logic [11:0] now;
    now = xcheck ? unknown_bits(outs, trim_free) : 12'b0;
    for (int i = 0; i < 12; i++)
      if (now[i] && !xwas[i])
        fail($sformatf("output %0s is unknown (rst_n %b, clk %b)", out_name(i), rst_n, clk));
    xwas = now;
  end

  function automatic string out_name(input integer i);
    case (i)
      11: return "rst";
      10: return "chg";
      9:  return "stb";
      8, 7, 6, 5: return $sformatf("trial[%0d]", i - 5);
      4, 3, 2, 1: return $sformatf("trim[%0d]", i - 1);
      default: return "done";
    endcase
  endfunction

  // ------------------------------------------------------------------
  // glitches: no pulse on rst or stb shorter than half a period
  // ------------------------------------------------------------------
  logic gcheck;
  real  t_rst_move = 0.0, t_stb_move = 0.0;

  always @(rst) begin
    if (gcheck && $realtime - t_rst_move < T_PS / 2.0 - 2.0 * tol_ps - 1.0)
      fail($sformatf("rst pulse of %0.3f ns", ($realtime - t_rst_move) / 1000.0));
    t_rst_move = $realtime;
  end

  always @(stb) begin
    if (gcheck && $realtime - t_stb_move < T_PS / 2.0 - 2.0 * tol_ps - 1.0)
      fail($sformatf("stb pulse of %0.3f ns", ($realtime - t_stb_move) / 1000.0));
    t_stb_move = $realtime;
  end

  // ------------------------------------------------------------------
  // timing checker (b): follows each conversion from its E0
  // ------------------------------------------------------------------
  // E0 is the rising edge after a falling edge at which the SAR's start condition
  // holds, read from its synchroniser flops (their names survive synthesis):
  // start = auto & c1 & ~c2. A start during a conversion is a
  // restart: the frame moves to the new E0, where rst may rise (an aborted window),
  // and trial may return to 1000 at the falling edge before it.
  logic   tcheck;                         // armed
  integer tstate = 0;                     // 0 idle, 1 converting, 2 just ended (to E11.5)
  real    t0 = -1.0e9, t_rst_fall;
  integer n_fall, n_window;
  logic   pending = 1'b0;                 // a start at t_start
  real    t_start, t_antic = -1.0e9;
  logic   restarted;
  integer n_restart = 0;

  function automatic logic start_now();
    return auto === 1'b1 && dut.c1 === 1'b1 && dut.c2 === 1'b0;
  endfunction

  // the frame of an event: a pending start whose edge has come opens a new conversion
  task automatic frame();
    if (pending && $realtime >= t_start - 1.0) begin
      restarted = (tstate == 1);
      if (restarted) n_restart = n_restart + 1;
      t0 = t_start;
      tstate = 1;
      n_fall = 0;
      n_window = 0;
      pending = 1'b0;
    end
  endtask

  // half periods since E0 of an event, and whether it is in the mask and lags its edge by 0..tol
  function automatic integer half(input real t);
    return $rtoi((t - t0) / (T_PS / 2.0) + 0.25);
  endfunction

  function automatic logic on_edge(input real t, input logic [31:0] mask);
    integer h;
    real lag;
    h = half(t);
    lag = t - t0 - h * T_PS / 2.0;
    return h >= 0 && h < 32 && mask[h] && lag > -1.0 && lag <= tol_ps + 1.0;
  endfunction

  function automatic string at(input real t);
    return $sformatf("E%0.2f", (t - t0) / T_PS);
  endfunction

  localparam logic [31:0] RST_FALL   = (32'd1 << 4) | (32'd1 << 8) | (32'd1 << 12) | (32'd1 << 16);
  localparam logic [31:0] RST_RISE   = (32'd1 << 7) | (32'd1 << 11) | (32'd1 << 15) | (32'd1 << 19);
  localparam logic [31:0] STB_RISE   = (32'd1 << 6) | (32'd1 << 10) | (32'd1 << 14) | (32'd1 << 18);
  localparam logic [31:0] STB_FALL   = RST_RISE;
  localparam logic [31:0] TRIAL_MOVE = RST_RISE | (32'd1 << 20);
  localparam logic [31:0] AT_E10     = 32'd1 << 20;
  localparam logic [31:0] AT_E0      = 32'd1;

  // the start condition, read half a period before the edge that acts on it
  always @(negedge clk) if (tcheck && start_now()) begin
    pending = 1'b1;
    t_start = $realtime + T_PS / 2.0;
    t_antic = $realtime;
  end

  always @(posedge chg) if (tcheck) begin
    frame();
    if (tstate != 1 || restarted || !on_edge($realtime, AT_E0))
      fail($sformatf("chg rose at %0s, not at the E0 of a start", at($realtime)));
  end

  always @(negedge chg) if (tcheck) begin
    frame();
    if (tstate != 1 || !on_edge($realtime, AT_E10)) fail($sformatf("chg fell at %0s", at($realtime)));
    else if (n_window != 4) fail($sformatf("the conversion held %0d windows", n_window));
    tstate = 2;
  end

  always @(rst) if (tcheck) begin
    frame();
    if (tstate != 1) fail($sformatf("rst moved to %b while idle", rst));
    else if (rst === 1'b0) begin
      if (!on_edge($realtime, RST_FALL)) fail($sformatf("rst fell at %0s", at($realtime)));
      t_rst_fall = $realtime;
      n_fall = n_fall + 1;
    end else if (!on_edge($realtime, RST_RISE) && !(restarted && on_edge($realtime, AT_E0)))
      fail($sformatf("rst rose at %0s", at($realtime)));
  end

  always @(stb) if (tcheck) begin
    frame();
    if (tstate != 1) fail($sformatf("stb moved to %b while idle", stb));
    else if (stb === 1'b1) begin
      if (!on_edge($realtime, STB_RISE)) fail($sformatf("stb rose at %0s", at($realtime)));
      else if ($realtime - t_rst_fall > T_PS + win_tol_ps || $realtime - t_rst_fall < T_PS - win_tol_ps)
        fail($sformatf("window of %0.4f ns from rst's fall to stb's rise", ($realtime - t_rst_fall) / 1000.0));
      n_window = n_window + 1;
    end else if (!on_edge($realtime, STB_FALL)) fail($sformatf("stb fell at %0s", at($realtime)));
  end

  always @(trial) if (tcheck) begin
    frame();
    if (pending && $realtime - t_antic < tol_ps + 1.0) begin
      // a restart: trial returns to 1000 at the falling edge before its E0 (its bits may
      // move one after another; the preparation's level check reads 1000)
    end else if (tstate != 1 && !(tstate == 2 && on_edge($realtime, AT_E10)))
      fail($sformatf("trial moved to %b while idle", trial));
    else if (!on_edge($realtime, TRIAL_MOVE)) fail($sformatf("trial moved to %b at %0s", trial, at($realtime)));
  end

  // trim and done follow auto (and trim tin) at once: those moves are not the SAR's
  real t_auto = -1.0;
  always @(auto) t_auto = $realtime;

  always @(trim) if (tcheck && auto === 1'b1 && $realtime != t_auto) begin
    frame();
    if (tstate == 0) fail($sformatf("trim moved to %b while idle", trim));
    else if (!on_edge($realtime, AT_E10)) fail($sformatf("trim moved to %b at %0s", trim, at($realtime)));
  end

  always @(done) if (tcheck && auto === 1'b1 && $realtime != t_auto) begin
    frame();
    if (tstate == 0) fail($sformatf("done moved to %b while idle", done));
    else if (done === 1'b1 && !on_edge($realtime, AT_E10)) fail($sformatf("done rose at %0s", at($realtime)));
    else if (done === 1'b0 && !on_edge($realtime, AT_E0))  fail($sformatf("done fell at %0s", at($realtime)));
  end

  // levels in the low halves of periods 0, 1 and 10, a quarter period after the falling edge
  always @(negedge clk) if (tcheck) begin
    integer h;
    #(T_PS / 4.0);
    frame();
    h = half($realtime - T_PS / 4.0);
    if (tstate == 1 && (h == 1 || h == 3)) begin
      if (rst !== 1'b1 || stb !== 1'b0 || trial !== 4'b1000)
        fail($sformatf("preparation at %0s: rst %b stb %b trial %b", at($realtime), rst, stb, trial));
    end else if (tstate == 2 && h == 21) begin
      if (rst !== 1'b1 || stb !== 1'b0 || chg !== 1'b0 || trial !== 4'b1000 || (auto === 1'b1 && done !== 1'b1))
        fail($sformatf("after E10: rst %b stb %b chg %b trial %b done %b", rst, stb, chg, trial, done));
    end else if (tstate == 2 && h >= 23) begin
      tstate = 0;
    end
  end

  // ------------------------------------------------------------------
  // expected code, from the filter bank (not from the replica model)
  // ------------------------------------------------------------------
  function automatic real cutoff(input real r, input real c0, input integer k);
    return 1.0 / (2.0 * PI * r * (0.7 + 0.04 * k) * c0);
  endfunction

  function automatic real miss(input real r, input real c0, input integer k);
    real x;
    x = $ln(cutoff(r, c0, k) / F0_HZ);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic integer best_code(input real r, input real c0);
    integer best;
    best = 0;
    for (int k = 1; k < 16; k++) if (miss(r, c0, k) < miss(r, c0, best)) best = k;
    return best;
  endfunction

  function automatic logic acceptable(input integer code, input real r, input real c0);
    integer best;
    real d;
    best = best_code(r, c0);
    if (code == best) return 1'b1;
    d = miss(r, c0, code) - miss(r, c0, best);
    return (code == best + 1 || code == best - 1) && d <= 0.005;
  endfunction

  // ------------------------------------------------------------------
  // steps
  // ------------------------------------------------------------------
  task automatic wait_done(input integer n_was, input real timeout_ps, output logic ok);
    real t_end;
    t_end = $realtime + timeout_ps;
    while (n_done == n_was && $realtime < t_end) #(1000.0);
    ok = (n_done > n_was);
  endtask

  // chg's next rise, or a failure after a time
  task automatic wait_chg(input string what, input real timeout_ps);
    integer n;
    real t_end;
    n = n_chg;
    t_end = $realtime + timeout_ps;
    while (n_chg == n && $realtime < t_end) #(100.0);
    if (n_chg == n) fail($sformatf("%0s: no conversion started", what));
  endtask

  // R and C0 whose product is the nominal one times scale (split between them)
  task automatic set_rc(input real scale);
    r_ohm = R0 * $sqrt(scale);
    c0_f  = C0 * $sqrt(scale);
  endtask

  integer n_codes = 0, n_neighbour = 0;
  logic [15:0] codes_seen = 16'b0;

  task automatic check_code(input string what);
    integer best;
    best = best_code(r_ohm, c0_f);
    n_codes = n_codes + 1;
    if (!$isunknown(trim)) begin
      codes_seen[trim] = 1'b1;
      if (trim != best && acceptable(trim, r_ohm, c0_f)) n_neighbour = n_neighbour + 1;
    end
    if ($isunknown(trim)) fail($sformatf("%0s: trim is %b", what, trim));
    else if (!acceptable(trim, r_ohm, c0_f))
      fail($sformatf("%0s: code %0d, best %0d (R %0.1f Ohm, C0 %0.4f pF, best %0.3f MHz, got %0.3f MHz)",
                     what, trim, best, r_ohm, c0_f * 1.0e12, cutoff(r_ohm, c0_f, best) / 1.0e6,
                     cutoff(r_ohm, c0_f, trim) / 1.0e6));
  endtask

  // a calibration by cal: raised, held until done, then low for four periods
  task automatic calibrate(input string what);
    integer n_was, trims;
    logic ok;
    n_was = n_done;
    trims = n_trim;
    cal = 1'b1;
    wait_done(n_was, 16.0 * T_PS, ok);
    if (!ok) fail($sformatf("%0s: no done within 16 periods of cal", what));
    #(T_PS);
    check_code(what);
    if (n_trim - trims > 1) fail($sformatf("%0s: trim moved %0d times", what, n_trim - trims));
    cal = 1'b0;
    #(4.0 * T_PS);
  endtask

  // no edge of gclk or wclk over a time, from a period after the last input change
  task automatic idle(input string what, input real span_ps);
    integer g, w;
    #(T_PS);
    g = gclk_edges;
    w = wclk_edges;
    #(span_ps);
    if (gclk_edges != g || wclk_edges != w)
      fail($sformatf("%0s: %0d gclk and %0d wclk edges while idle", what, gclk_edges - g, wclk_edges - w));
  endtask

  // ------------------------------------------------------------------
  // the run
  // ------------------------------------------------------------------
  real    t_release, scale, x, off;
  integer n_was, trims, code_a, stbs, chgs;
  logic   ok;

  initial begin
    if (!$value$plusargs("tol_ps=%d", tol_ps)) tol_ps = 0;
    if (!$value$plusargs("win_tol_ps=%d", win_tol_ps)) win_tol_ps = 1;
    if (!$value$plusargs("points=%d", points)) points = 381;

    // (f) reset: every input unknown, rst_n low, clk unknown
    r_ohm = R0; c0_f = C0; vos_v = 0.0; vdd_v = 1.8;
    clk = 1'bx; clk_run = 1'b0;
    rst_n = 1'b0; cal = 1'bx; auto = 1'bx; tin = 4'bx; cmp_x = 1'b1;
    xcheck = 1'b0; trim_free = 1'b1; xwas = 12'b0;
    gcheck = 1'b0; tcheck = 1'b0;
    #(2000.0);
    xcheck = 1'b1;                         // from 2 ns: the cells' reset delay
    #(38000.0);
    auto = 1'b1;                           // auto known, tin still unknown: trim is the register
    #(1.0);
    trim_free = 1'b0;
    #(40000.0);
    clk_run = 1'b1;                        // clk from unknown to running
    #(200000.0);
    if (rst !== 1'b1 || chg !== 1'b0 || stb !== 1'b0 || trial !== 4'b1000 || trim !== 4'b1000 || done !== 1'b0)
      fail($sformatf("under reset: rst %b chg %b stb %b trial %b trim %b done %b", rst, chg, stb, trial, trim, done));
    tin = 4'b0110;                         // tin first: auto = 0 with tin unknown is an unknown trim
    #(1.0);
    auto = 1'b0;
    #(1.0);
    if (trim !== 4'b0110) fail($sformatf("under reset with auto 0: trim %b, tin 0110", trim));
    auto = 1'b1; cal = 1'b0; cmp_x = 1'b0;
    #(50000.0);

    // (b) the conversion after rst_n's rise, off the clock's grid
    gcheck = 1'b1;
    tcheck = 1'b1;
    n_was = n_done;
    trims = n_trim;
    #(3700.0);
    rst_n = 1'b1;
    t_release = $realtime;
    wait_done(n_was, 14.0 * T_PS, ok);
    if (!ok) fail("no done after rst_n's rise");
    else if ($realtime - t_release > 12.0 * T_PS + tol_ps + 1000.0)
      fail($sformatf("done %0.3f ns after rst_n's rise", ($realtime - t_release) / 1000.0));
    #(T_PS);
    check_code("after rst_n");
    if (n_trim - trims != 1) fail($sformatf("after rst_n: trim moved %0d times", n_trim - trims));

    // (g) no clock edge while idle
    idle("after the first done", 1.0e6);

    // (a) the sweep of RC: ideal code from -2 to 17
    for (int i = 0; i < points; i++) begin
      x = -2.0 + 19.0 * i / (points - 1);
      set_rc(ideal_scale(x));
      calibrate($sformatf("sweep at ideal code %0.3f", x));
    end
    idle("after the sweep", 1.0e6);

    // (c) cal raised again mid-conversion: the first rise starts a conversion (E0 one to two
    // periods later), the second comes d = 3.5 .. 15 periods after the first, every quarter
    // period; the timing checker follows the restarts
    for (int j = 0; j <= 46; j++) begin
      off = 3.5 * T_PS + j * T_PS / 4.0 + 1300.0;
      set_rc(ideal_scale(2.0));
      calibrate($sformatf("restart %0d: code a", j));
      code_a = trim;
      set_rc(ideal_scale(13.0));
      n_was = n_done;
      trims = n_trim;
      cal = 1'b1;
      #(1.5 * T_PS);
      cal = 1'b0;
      #(off - 1.5 * T_PS);
      set_rc(ideal_scale(7.0));
      cal = 1'b1;
      if (off < 9.0 * T_PS) begin
        // the restart lands before the first conversion's E10: one done, and trim moves once,
        // from code a to the code of the second RC
        wait_done(n_was, 16.0 * T_PS, ok);
        if (!ok) fail($sformatf("restart %0d: no done", j));
        #(T_PS);
        if (n_done - n_was != 1) fail($sformatf("restart %0d: %0d dones", j, n_done - n_was));
        if (n_trim - trims > 1) fail($sformatf("restart %0d: trim moved %0d times", j, n_trim - trims));
      end else begin
        // later: the first conversion may end first (its own done), then the second one runs
        #(16.0 * T_PS);
        if (n_done - n_was < 1 || n_done - n_was > 2) fail($sformatf("restart %0d: %0d dones", j, n_done - n_was));
        if (n_trim - trims > n_done - n_was)
          fail($sformatf("restart %0d: trim moved %0d times for %0d dones", j, n_trim - trims, n_done - n_was));
      end
      if (done !== 1'b1) fail($sformatf("restart %0d: done is %b", j, done));
      check_code($sformatf("restart %0d", j));
      cal = 1'b0;
      #(4.0 * T_PS);
    end
    idle("after the restarts", 0.5e6);

    // (c) rst_n low mid-conversion, every quarter period from E0 to E11 (outputs move at once:
    // the timing checker and the glitch check rest)
    tcheck = 1'b0;
    gcheck = 1'b0;
    for (int j = 0; j <= 44; j++) begin
      set_rc(ideal_scale(11.0));
      cal = 1'b1;
      wait_chg($sformatf("rst_n %0d", j), 4.0 * T_PS);
      #(j * T_PS / 4.0 + 700.0);
      rst_n = 1'b0;
      #(tol_ps + 1.0);
      if (rst !== 1'b1 || chg !== 1'b0 || stb !== 1'b0 || trial !== 4'b1000 || trim !== 4'b1000 || done !== 1'b0)
        fail($sformatf("rst_n low at %0s: rst %b chg %b stb %b trial %b trim %b done %b",
                       at($realtime), rst, chg, stb, trial, trim, done));
      cal = 1'b0;
      set_rc(ideal_scale(4.0));
      #(50000.0 + 1111.0 * j);
      n_was = n_done;
      rst_n = 1'b1;
      t_release = $realtime;
      wait_done(n_was, 14.0 * T_PS, ok);
      if (!ok) fail($sformatf("rst_n %0d: no done after the release", j));
      else if ($realtime - t_release > 12.0 * T_PS + tol_ps + 1000.0)
        fail($sformatf("rst_n %0d: done %0.3f ns after the release", j, ($realtime - t_release) / 1000.0));
      #(T_PS);
      check_code($sformatf("rst_n %0d", j));
      #(4.0 * T_PS);
    end
    gcheck = 1'b1;
    idle("after the resets", 0.5e6);
    tstate = 0;
    pending = 1'b0;

    // (d) the clock stopped for 1 us mid-conversion, low then high
    for (int level = 0; level < 2; level++) begin
      set_rc(ideal_scale(9.0));
      n_was = n_done;
      trims = n_trim;
      cal = 1'b1;
      wait_chg($sformatf("clock stopped %0d", level), 4.0 * T_PS);
      #((level == 0 ? 4.6 : 7.1) * T_PS);
      wait (clk === level[0]);
      clk_run = 1'b0;
      #(1.0e6);
      if (n_done != n_was) fail($sformatf("clock stopped %0d: done while stopped", level));
      if (n_trim != trims)  fail($sformatf("clock stopped %0d: trim moved while stopped", level));
      clk_run = 1'b1;
      wait_done(n_was, 12.0 * T_PS, ok);
      if (!ok) fail($sformatf("clock stopped %0d: no done after it resumed", level));
      cal = 1'b0;
      #(4.0 * T_PS);
      set_rc(ideal_scale(5.0));
      calibrate($sformatf("cal after the clock stopped %0d", level));
    end
    idle("after the stopped clocks", 0.5e6);

    // (e) auto = 0: trim = tin at once; no conversion on cal or rst_n; done = 0
    tcheck = 1'b1;
    auto = 1'b0;
    for (int v = 0; v < 16; v++) begin
      tin = v[3:0];
      #(1.0);
      if (trim !== tin) fail($sformatf("auto 0: trim %b, tin %b", trim, tin));
      if (done !== 1'b0) fail($sformatf("auto 0: done %b", done));
      #(3000.0);
    end
    chgs = n_chg;
    stbs = n_stb;
    cal = 1'b1;
    #(6.0 * T_PS);
    cal = 1'b0;
    #(6.0 * T_PS);
    rst_n = 1'b0;
    #(50000.0);
    rst_n = 1'b1;
    #(20.0 * T_PS);
    if (n_chg != chgs || n_stb != stbs || done !== 1'b0 || trial !== 4'b1000)
      fail($sformatf("auto 0: %0d conversions, %0d strobes, done %b, trial %b", n_chg - chgs, n_stb - stbs, done, trial));
    idle("with auto = 0", 0.5e6);
    auto = 1'b1;
    #(1.0);
    if (trim !== 4'b1000) fail($sformatf("auto back to 1 after a reset: trim %b, not 1000", trim));
    set_rc(ideal_scale(6.0));
    calibrate("auto back to 1");
    idle("at the end", 1.0e6);

    $display("codes checked: %0d, a neighbour within 0.5%% of a tie: %0d, codes seen (15..0): %b, restarts followed: %0d",
             n_codes, n_neighbour, codes_seen, n_restart);
    $display("failures = %0d", failures);
    $finish;
  end

  // a broken design must not hang the bench: the run takes about 0.27 ms of simulated time
  initial begin
    #(5.0e9);
    fail("the bench ran past 5 ms of simulated time");
    $display("failures = %0d", failures);
    $finish;
  end

  // R * C0 (split evenly between R and C0) whose ideal code is x: 2 R C(x) = 1 / (pi F0)
  function automatic real ideal_scale(input real x);
    return 1.0 / (2.0 * PI * F0_HZ * R0 * (0.7 + 0.04 * x) * C0);
  endfunction

endmodule
