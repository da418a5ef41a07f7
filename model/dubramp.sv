// ----------------------------------------------------------------------------
// dubramp.sv    real-number model of the dubramp loop
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// ============================================================================
// Phase detector
// ============================================================================
// reset_ns and window_ns are module variables, set by the parent through a
// hierarchical assignment at time 0 (for example u_pfd.reset_ns = 1.2).
// reset_ns is the time UP and DN are both high, window_ns the delay from
// REFI or FB to the clock of its window flop, as the match bench measures.
module dubramp_model_pfd (
  input  logic refi,
  input  logic fb,
  input  logic run,
  output logic up,
  output logic dn,
  output logic slip
);

  real reset_ns  = 1.0;
  real window_ns = 5.0;

  // ------------------------------------------------------------ detector
  logic both_delayed = 1'b0;
  logic clear;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  // Transport delay, so a pulse shorter than reset_ns still clears
  always @(up, dn)
    both_delayed <= #(reset_ns * 1ns) (up & dn);

  assign clear = both_delayed | ~run;

  always @(posedge refi or posedge clear)
    if (clear) up <= 1'b0;
    else       up <= 1'b1;

  always @(posedge fb or posedge clear)
    if (clear) dn <= 1'b0;
    else       dn <= 1'b1;

  // ------------------------------------------------------------ lock window
  logic ref_sample = 1'b0;
  logic fb_sample  = 1'b0;
  logic slip_up    = 1'b1;
  logic slip_dn    = 1'b1;

  always @(refi) ref_sample <= #(window_ns * 1ns) refi;
  always @(fb)   fb_sample  <= #(window_ns * 1ns) fb;

  always @(posedge ref_sample or negedge run)
    if (!run) slip_up <= 1'b1;
    else      slip_up <= up;

  always @(posedge fb_sample or negedge run)
    if (!run) slip_dn <= 1'b1;
    else      slip_dn <= dn;

  assign slip = slip_up | slip_dn;

endmodule

// ============================================================================
// Loop
// ============================================================================
// VCTRL and the C1 node are solved exactly between events while the pump or
// the leakage drives them. The preset charge through its resistor is the one
// span integrated in steps, and it lasts a few hundred nanoseconds. A
// positive leak_na discharges VCTRL while EN is low.
module dubramp_model (
  input  logic REF,
  input  logic EN,
  output logic CLK,
  output logic CLK_READY,
  output real  VCTRL
);

  localparam int  MAX_POINTS = 256;

  // ------------------------------------------------------------ circuit constants
  // Cold detector trip, and the preset's charge leg against R_F. The leg is
  // 3.5 kOhm of the same res_high_po as R_F plus the switches S1 and S2, and
  // charged C1 like 0.135 R_F in the cold-lock records at tt and fast (0.148
  // at slow, where the switches have the least drive).
  localparam real COLD_V          = 0.3;
  localparam real PRESET_RATIO    = 0.135;
  // Decision window of the preset (T reaches its trip about 25 ns after the
  // window bias is up), and the moment the cold detector can set the latch
  localparam real WINDOW_NS       = 25.0;
  localparam real DECIDE_NS       = 3.0;
  localparam real PRESET_STEP_NS  = 0.1;
  localparam real PHASE_STEP_NS   = 1.0;
  localparam real VCTRL_STEP_NS   = 1.0;

  // ------------------------------------------------------------ parameters
  real vdd, vref_v, kvco_mhz_per_v, vctrl_16m_v;
  real rf_kohm, c1_pf, c2_pf, reset_ns, window_ns, leak_na;
  real startup_ns, preset_stop_ns, osc_reset_ns;
  int  osc_points, cp_points;
  real osc_v [MAX_POINTS];
  real osc_f [MAX_POINTS];
  real cp_v  [MAX_POINTS];
  real cp_up [MAX_POINTS];
  real cp_dn [MAX_POINTS];
  logic params_ready = 1'b0;

  // Start of the filter, set by a testbench at time 0 (a discharged filter
  // unless it does)
  real vctrl_start = 0.0;

  function automatic real plusarg_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "dubramp_model: parameter +%s missing", name);
    return value;
  endfunction

  function automatic int plusarg_int(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "dubramp_model: parameter +%s missing", name);
    return value;
  endfunction

  initial begin
    vdd            = plusarg_real("vdd");
    vref_v         = plusarg_real("vref_v");
    kvco_mhz_per_v = plusarg_real("kvco_mhz_per_v");
    vctrl_16m_v    = plusarg_real("vctrl_16m_v");
    rf_kohm        = plusarg_real("rf_kohm");
    c1_pf          = plusarg_real("c1_pf");
    c2_pf          = plusarg_real("c2_pf");
    reset_ns       = plusarg_real("reset_ns");
    window_ns      = plusarg_real("window_ns");
    leak_na        = plusarg_real("leak_na");
    startup_ns     = plusarg_real("startup_ns");
    preset_stop_ns = plusarg_real("preset_stop_ns");
    osc_reset_ns   = plusarg_real("osc_reset_ns");

    osc_points = plusarg_int("osc_points");
    if (osc_points < 2 || osc_points > MAX_POINTS)
      $fatal(1, "dubramp_model: osc_points = %0d out of range", osc_points);
    for (int i = 0; i < osc_points; i++) begin
      osc_v[i] = plusarg_real($sformatf("osc_v%0d", i));
      osc_f[i] = plusarg_real($sformatf("osc_f%0d", i));
      if (i > 0 && osc_v[i] <= osc_v[i-1])
        $fatal(1, "dubramp_model: osc_v%0d does not increase", i);
    end

    cp_points = plusarg_int("cp_points");
    if (cp_points < 1 || cp_points > MAX_POINTS)
      $fatal(1, "dubramp_model: cp_points = %0d out of range", cp_points);
    for (int i = 0; i < cp_points; i++) begin
      cp_v[i]  = plusarg_real($sformatf("cp_v%0d", i));
      cp_up[i] = plusarg_real($sformatf("cp_up_ua%0d", i));
      cp_dn[i] = plusarg_real($sformatf("cp_dn_ua%0d", i));
      if (i > 0 && cp_v[i] <= cp_v[i-1])
        $fatal(1, "dubramp_model: cp_v%0d does not increase", i);
    end

    // The table must agree with the block figures it was taken with
    if ($abs(osc_mhz(vctrl_16m_v) / 16.0 - 1.0) > 0.01)
      $warning("dubramp_model: the table gives %.3f MHz at vctrl_16m_v = %.4f V",
               osc_mhz(vctrl_16m_v), vctrl_16m_v);
    if ($abs((osc_mhz(vctrl_16m_v + 0.025) - osc_mhz(vctrl_16m_v - 0.025)) / 0.05
             / kvco_mhz_per_v - 1.0) > 0.1)
      $warning("dubramp_model: the table's slope at lock is not kvco_mhz_per_v = %.3f",
               kvco_mhz_per_v);

    u_pfd.reset_ns  = reset_ns;
    u_pfd.window_ns = window_ns;
    params_ready = 1'b1;
  end

  // ------------------------------------------------------------ tables
  // Linear between points, held at the ends, which are the tuning limits
  function automatic real osc_mhz(input real v);
    if (v <= osc_v[0]) return osc_f[0];
    for (int i = 1; i < osc_points; i++)
      if (v <= osc_v[i])
        return osc_f[i-1] + (osc_f[i] - osc_f[i-1]) * (v - osc_v[i-1]) / (osc_v[i] - osc_v[i-1]);
    return osc_f[osc_points-1];
  endfunction

  // The ramp is held for the reset pulse and ignores VCTRL there, so it runs
  // for the rest of the table's period, at this rate (per ns)
  function automatic real ramp_rate(input real v);
    real f_mhz;
    f_mhz = osc_mhz(v);
    if (f_mhz <= 0.0) return 0.0;
    return 1.0 / (1e3 / f_mhz - osc_reset_ns);
  endfunction

  function automatic real pump_ua_at(input real v, input logic down);
    real lo, hi;
    if (cp_points == 1 || v <= cp_v[0]) return down ? cp_dn[0] : cp_up[0];
    for (int i = 1; i < cp_points; i++)
      if (v <= cp_v[i]) begin
        lo = down ? cp_dn[i-1] : cp_up[i-1];
        hi = down ? cp_dn[i]   : cp_up[i];
        return lo + (hi - lo) * (v - cp_v[i-1]) / (cp_v[i] - cp_v[i-1]);
      end
    return down ? cp_dn[cp_points-1] : cp_up[cp_points-1];
  endfunction

  // ============================================================ control
  real  vctrl_state = 0.0, vc1_state = 0.0, phase = 0.0, t_last = 0.0;
  real  pump_ua = 0.0, wait_ns;
  logic osc = 1'b0, stop_armed = 1'b0, releasing = 1'b0;
  event osc_edge;

  logic enable, bias_ok = 1'b0, ok, refi, pre = 1'b0, busy;
  logic run_q = 1'b0, run, slp, hold, pd, off, clk_on;
  logic charging = 1'b0, window_open = 1'b0;
  int   enable_count = 0;

  assign enable = EN;
  assign slp    = ~enable;
  assign refi   = REF & enable;
  assign ok     = enable & bias_ok;

  // bias settles startup_ns after EN
  always @(enable) begin
    enable_count++;
    if (!enable) bias_ok = 1'b0;
  end

  always @(posedge enable) begin : bias_settle
    int count;
    count = enable_count;
    #(startup_ns * 1ns);
    if (count == enable_count && enable) bias_ok = 1'b1;
  end

  // ------------------------------------------------------------ release flops
  always @(negedge refi or negedge ok)
    if (!ok) pre <= 1'b0;
    else     pre <= ok;

  always @(posedge refi or negedge pre)
    if (!pre) run_q <= 1'b0;
    else      run_q <= ~busy;

  // A flop and a gate from REFI, about one detector reset pulse
  always @(run_q, ok)
    run <= #(reset_ns * 1ns) (run_q & ok);

  // RUN leaves its unknown start with a fall, which clears the lock detector
  initial #1ps run = 1'b0;

  // ------------------------------------------------------------ cold-start preset
  always @(posedge pre) begin
    window_open = 1'b1;
    #(DECIDE_NS * 1ns);
    if (pre && vctrl_state < COLD_V) charging = 1'b1;
    #((WINDOW_NS - DECIDE_NS) * 1ns);
    window_open = 1'b0;
  end

  always @(negedge pre) begin
    window_open = 1'b0;
    charging    = 1'b0;
  end

  assign busy = window_open | charging;

  // ============================================================ oscillator and filter


  function automatic real pump_current_ua(input real v);
    real current = 0.0;
    if (slp) return 0.0;
    if (u_pfd.up) current += pump_ua_at(v, 1'b0);
    if (u_pfd.dn) current -= pump_ua_at(v, 1'b1);
    return current;
  endfunction

  // ------------------------------------------------------------ filter, exact
  // Q = C1 V1 + C2 V grows at I, and x = V - V1 settles to I tau / C2 with
  // tau = R_F C1 C2 / (C1 + C2). Units: uA, kOhm, pF, ns.
  task automatic filter_step(inout real v, inout real v1, input real current_ua, input real dt_ns);
    real tau, x, x_end, q;
    tau   = rf_kohm * c1_pf * c2_pf / (c1_pf + c2_pf);
    q     = c1_pf * v1 + c2_pf * v + current_ua * dt_ns * 1e-3;
    x     = v - v1;
    x_end = current_ua * 1e-3 * tau / c2_pf;
    x     = x_end + (x - x_end) * $exp(-dt_ns / tau);
    v     = (q + c1_pf * x) / (c1_pf + c2_pf);
    v1    = v - x;
  endtask

  // Preset: VDD through the charge resistor into C1, explicit midpoint steps
  task automatic preset_step(inout real v, inout real v1, input real dt_ns);
    real r_pre, i_pre, i_rf, v_mid, v1_mid;
    r_pre  = PRESET_RATIO * rf_kohm;
    i_pre  = (vdd - v1) / r_pre;
    i_rf   = (v - v1) / rf_kohm;
    v_mid  = v  - i_rf * dt_ns / 2 / c2_pf;
    v1_mid = v1 + (i_pre + i_rf) * dt_ns / 2 / c1_pf;
    i_pre  = (vdd - v1_mid) / r_pre;
    i_rf   = (v_mid - v1_mid) / rf_kohm;
    v      = v  - i_rf * dt_ns / c2_pf;
    v1     = v1 + (i_pre + i_rf) * dt_ns / c1_pf;
  endtask

  // ------------------------------------------------------------ phase
  // Ramp phase from 0 to 1, each piece integrated with Simpson's rule over
  // the exact VCTRL
  task automatic advance(input real dt_ns, input logic ramp_on, input logic preset_on,
                         input real current_ua);
    real remaining, piece, va, vm, vb, v1, fa, fm, fb_mhz;
    remaining = dt_ns;
    while (remaining > 0.0) begin
      piece = (remaining > PHASE_STEP_NS) ? PHASE_STEP_NS : remaining;
      if (preset_on) begin
        piece = (remaining > PRESET_STEP_NS) ? PRESET_STEP_NS : remaining;
        preset_step(vctrl_state, vc1_state, piece);
      end else if (!ramp_on) begin
        piece = remaining;
        filter_step(vctrl_state, vc1_state, current_ua, piece);
      end else begin
        va = vctrl_state;
        vm = vctrl_state;
        v1 = vc1_state;
        filter_step(vm, v1, current_ua, piece / 2);
        filter_step(vctrl_state, vc1_state, current_ua, piece);
        vb = vctrl_state;
        fa = ramp_rate(va);
        fm = ramp_rate(vm);
        fb_mhz = ramp_rate(vb);
        phase += (fa + 4.0 * fm + fb_mhz) / 6.0 * piece;
      end
      remaining -= piece;
    end
  endtask

  // Time to the next ramp reset if nothing else happens, by a trial run
  task automatic time_to_edge(input real current_ua, output real t_edge);
    real v, v1, ph, vm, v1m, t, piece, f_now;
    v = vctrl_state; v1 = vc1_state; ph = phase; t = 0.0;
    while (t < 1e4) begin
      piece = PHASE_STEP_NS;
      vm = v; v1m = v1;
      filter_step(vm, v1m, current_ua, piece / 2);
      f_now = ramp_rate(vm);
      if (ph + f_now * piece >= 1.0) begin
        t_edge = t + (1.0 - ph) / f_now;
        return;
      end
      ph += f_now * piece;
      filter_step(v, v1, current_ua, piece);
      t += piece;
    end
    t_edge = 1e4;
  endtask

  // ------------------------------------------------------------ event loop
  // Each pass first carries the state over the span just ended, under the
  // conditions that held in it, then takes the new ones.
  real  span_current_ua = 0.0;
  logic span_ramp = 1'b0, span_charging = 1'b0, edge_due = 1'b0;

  initial begin
    wait (params_ready);
    #1ps;
    vctrl_state = vctrl_start;
    vc1_state   = vctrl_start;
    t_last      = $realtime;
    forever begin
      advance($realtime - t_last, span_ramp, span_charging, span_current_ua);
      t_last = $realtime;

      // The trial run and the Simpson steps differ in the last digits, so a
      // timer that ran out is taken as the edge itself
      if (hold || osc || releasing) phase = 0.0;
      if (!hold && !osc && !releasing && (edge_due || phase >= 1.0)) begin
        phase = 0.0;
        -> osc_edge;
      end
      edge_due = 1'b0;

      if (charging && !stop_armed && vc1_state >= vref_v)
        stop_armed = 1'b1;

      pump_ua         = pump_current_ua(vctrl_state);
      span_current_ua = pump_ua - (slp ? leak_na * 1e-3 : 0.0);
      span_ramp       = ~hold & ~osc & ~releasing;
      span_charging   = charging;
      if (charging)
        wait_ns = PRESET_STEP_NS;
      else if (hold || osc || releasing)
        wait_ns = 1e6;
      else
        time_to_edge(span_current_ua, wait_ns);

      if (wait_ns < 1e-3) wait_ns = 1e-3;
      fork
        begin
          #(wait_ns * 1ns);
          edge_due = span_ramp & ~span_charging;
        end
        @(u_pfd.up or u_pfd.dn or hold or slp or charging or osc or releasing);
      join_any
      disable fork;
    end
  end

  // ------------------------------------------------------------ VCTRL output
  // The state moves only at events, so the output is brought up to date
  // every VCTRL_STEP_NS from the exact solution of the span in progress
  function automatic real vctrl_now();
    real dt, tau, x, x_end, q;
    dt = $realtime - t_last;
    if (span_charging || dt <= 0.0) return vctrl_state;
    tau   = rf_kohm * c1_pf * c2_pf / (c1_pf + c2_pf);
    q     = c1_pf * vc1_state + c2_pf * vctrl_state + span_current_ua * dt * 1e-3;
    x_end = span_current_ua * 1e-3 * tau / c2_pf;
    x     = x_end + (vctrl_state - vc1_state - x_end) * $exp(-dt / tau);
    return (q + c1_pf * x) / (c1_pf + c2_pf);
  endfunction

  initial begin
    VCTRL = 0.0;
    wait (params_ready);
    forever begin
      // asleep VCTRL only droops, so the output is refreshed less often
      #((slp ? 100.0 * VCTRL_STEP_NS : VCTRL_STEP_NS) * 1ns);
      VCTRL = vctrl_now();
    end
  end

  // Preset stop, the comparator's delay after C1 passes VREF
  always @(posedge stop_armed) begin
    #(preset_stop_ns * 1ns);
    charging   = 1'b0;
    stop_armed = 1'b0;
  end

  // The hold latch lets the ramp go one reset pulse after HOLD falls, so the
  // first period is an ordinary one
  always @(negedge hold) begin
    releasing = 1'b1;
    #(osc_reset_ns * 1ns);
    releasing = 1'b0;
  end

  // OSC is high for the ramp's reset pulse
  always @(osc_edge) begin
    osc = 1'b1;
    #(osc_reset_ns * 1ns);
    osc = 1'b0;
  end

  // ============================================================ divider
  // Johnson counter set while RUN is low, so FB first rises on the fourth
  // OSC edge. FB follows the clock through a flop and an inverter.
  logic q1 = 1'b1, fb_q = 1'b1, fb = 1'b1;

  always @(posedge osc or negedge run)
    if (!run) begin
      q1   <= 1'b1;
      fb_q <= 1'b1;
    end else begin
      q1   <= ~fb_q;
      fb_q <= q1;
    end

  always @(fb_q)
    fb <= #(reset_ns * 1ns) fb_q;

  // ============================================================ detector and lock
  logic up, dn, slip;

  dubramp_model_pfd u_pfd (
    .refi (refi),
    .fb   (fb),
    .run  (run),
    .up   (up),
    .dn   (dn),
    .slip (slip)
  );

  dubramp_lockdet u_lockdet (
    .clk       (refi),
    .run       (run),
    .slip      (slip),
    .clk_ready (CLK_READY)
  );

  // ============================================================ output gate
  logic sync = 1'b0, gate = 1'b0;

  assign pd     = ~(enable | clk_on);
  assign off    = pd | ~bias_ok;
  assign clk_on = gate;
  assign hold   = ~(run | clk_on);

  always @(negedge osc or posedge off)
    if (off) begin
      sync <= 1'b0;
      gate <= 1'b0;
    end else begin
      sync <= CLK_READY;
      gate <= sync;
    end

  assign CLK = osc & gate;

endmodule
