// Real-number blocks of the FLATS loop: integrating-phase settling, tracking, quantizer and DAC.
package flats_model_pkg;

  // PHASE TABLE
  // times from the fall of p1, T = 25 ns
  localparam real PERIOD = 25.0e-9;
  localparam real T_TRACK = 9.2e-9;      // p1 rise at 15.5 ns to p1e fall at 24.7 ns
  localparam real T_INT1 = 11.5e-9;      // p2d from 3.5 to 15.0 ns: DAC plates on the references
  localparam real T_INT2 = 14.5e-9;      // p2 from 0.5 to 15.0 ns

  // LEVELS
  localparam real FULL_SCALE = 0.6;      // V, differential amplitude of 0 dBFS
  localparam real REFERENCE = 0.6;       // VREFP - VREFN
  localparam real INPUT_CM = 0.9;
  localparam real OSR = 20.0;
  localparam int  UNITS = 7;
  localparam int  TRACK_POINTS = 9;
  localparam int  SCAN_STEPS = 48;       // slew search grid over one window
  localparam int  LOG_STEPS = 24;        // and its geometric start
  localparam int  BISECTIONS = 30;

  typedef struct {
    real a0;                             // V/V
    real gbw;                            // Hz, OTA into its load
    real slew;                           // V/s, differential
    real ci;
    real cs;
    real cpi;                            // stays on the virtual ground
    real cps;                            // switched with Cs
    real rs;                             // ohm, charge path of the integrating phase
  } integrator_t;

  typedef struct {
    integrator_t int1;
    integrator_t int2;
    real track_vin[TRACK_POINTS];
    real track_r[TRACK_POINTS];
    real track_c;
    real thr[UNITS];                     // FS, referred to y
    real dac_p[UNITS];
    real dac_n[UNITS];
    real c1;
    real c2;
    real noise_in_rms;                   // V, in band, differential, a .noise estimate
  } params_t;

  // PARAMETER FILE
  // name = value lines in SI units from the block runs; '#' starts a comment. A missing, repeated,
  // unknown or garbled entry stops the simulation.
  function automatic real take(ref real values[string], ref bit used[string], input string name);
    if (!values.exists(name))
      $fatal(1, "parameter file: no %s", name);
    used[name] = 1;
    return values[name];
  endfunction

  function automatic integrator_t take_integrator(ref real values[string], ref bit used[string], input string stage);
    integrator_t p;
    p.a0 = take(values, used, {stage, "_a0"});
    p.gbw = take(values, used, {stage, "_gbw_hz"});
    p.slew = take(values, used, {stage, "_slew_v_per_s"});
    p.ci = take(values, used, {stage, "_ci_f"});
    p.cs = take(values, used, {stage, "_cs_f"});
    p.cpi = take(values, used, {stage, "_cpi_f"});
    p.cps = take(values, used, {stage, "_cps_f"});
    p.rs = take(values, used, {stage, "_rs_ohm"});
    if (!(p.a0 > 0.0 && p.gbw > 0.0 && p.slew > 0.0 && p.ci > 0.0 && p.cs >= 0.0 && p.cpi >= 0.0
          && p.cps >= 0.0 && p.rs > 0.0))
      $fatal(1, "parameter file: %s has a value out of range", stage);
    return p;
  endfunction

  function automatic params_t read_params(input string path);
    params_t p;
    real values[string];
    bit used[string];
    string line, name, equals, rest;
    real value;
    int file, count, number;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "parameter file %s can't be read", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      name = "";
      count = $sscanf(line, "%s %s %f", name, equals, value);
      if (name == "" || name.substr(0, 0) == "#")
        continue;

      // a fourth word means trailing text
      if (count != 3 || equals != "=" || $sscanf(line, "%s %s %f %s", name, equals, value, rest) == 4)
        $fatal(1, "parameter file %s, line %0d: not 'name = value': %s", path, number, line);
      if (values.exists(name))
        $fatal(1, "parameter file %s: %s is given twice", path, name);
      values[name] = value;
    end
    $fclose(file);

    p.int1 = take_integrator(values, used, "int1");
    p.int2 = take_integrator(values, used, "int2");
    for (int k = 0; k < TRACK_POINTS; k++) begin
      p.track_vin[k] = take(values, used, $sformatf("track_vin_v_%0d", k));
      p.track_r[k] = take(values, used, $sformatf("track_r_ohm_%0d", k));
      if (!(p.track_r[k] > 0.0) || (k > 0 && !(p.track_vin[k] > p.track_vin[k - 1])))
        $fatal(1, "parameter file: the switch table must rise in vin with positive resistance");
    end
    p.track_c = take(values, used, "track_c_f");
    for (int k = 0; k < UNITS; k++) begin
      p.thr[k] = take(values, used, $sformatf("thr_%0d", k));
      p.dac_p[k] = take(values, used, $sformatf("dac_p_%0d", k));
      p.dac_n[k] = take(values, used, $sformatf("dac_n_%0d", k));
      if (!(p.dac_p[k] > 0.0 && p.dac_n[k] > 0.0))
        $fatal(1, "parameter file: DAC unit %0d is not positive", k);
    end
    p.c1 = take(values, used, "c1");
    p.c2 = take(values, used, "c2");
    p.noise_in_rms = take(values, used, "noise_in_rms_v");
    if (!(p.track_c > 0.0) || p.noise_in_rms < 0.0)
      $fatal(1, "parameter file: track_c_f or noise_in_rms_v out of range");

    // the noise components come along for the record; anything else is a slip
    foreach (values[key])
      if (!used.exists(key) && key != "noise_track_rms_v" && key != "noise_int_rms_v")
        $fatal(1, "parameter file %s: unknown parameter %s", path, key);
    return p;
  endfunction

  // SETTLING OF THE INTEGRATING PHASE
  // The bottom plates step at t = 0 and put the charge Q onto the top-plate node (Cs + Cps), which
  // reaches the virtual ground through Rs. Cpi holds the virtual ground, Ci joins it to the output, and
  // the OTA drives the output as tau vo' = -A0 vx - vo with tau = A0 / (2 pi GBW), or at +-SR while the
  // rate it asks for is beyond SR. Charge is conserved on the node set {top plate, virtual ground}:
  //   Q0 = (Cs + Cps) vt + Cpi vx + Ci (vx - vo)
  // so two states remain, vx and vo.

  typedef struct {
    real vx;
    real vo;
  } state_t;

  typedef struct {
    real q0;                             // conserved charge
    real cx;                             // Cs + Cps
    real cv;                             // Cpi + Ci
    real ctot;                           // Cs + Cps + Cpi + Ci
    real g;                              // 1 / (Cx Rs), or 0 with no switched capacitor
    real tau;
  } phase_t;

  function automatic phase_t phase_of(integrator_t p, real q0);
    phase_t f;
    f.q0 = q0;
    f.cx = p.cs + p.cps;
    f.cv = p.cpi + p.ci;
    f.ctot = f.cx + f.cv;
    f.g = (f.cx > 0.0) ? 1.0 / (f.cx * p.rs) : 0.0;
    f.tau = p.a0 / (2.0 * 3.14159265358979 * p.gbw);
    return f;
  endfunction

  // rate of vo that the linear OTA asks for
  function automatic real demand(integrator_t p, phase_t f, state_t s);
    return (-p.a0 * s.vx - s.vo) / f.tau;
  endfunction

  // fully settled output: vx = vt = -vo / A0 in the charge balance
  function automatic real settled(integrator_t p, phase_t f);
    return -p.a0 * f.q0 / (f.ctot + p.a0 * p.ci);
  endfunction

  // Linear mode, s' = M s + c, solved as s(t) = s_inf + exp(M t) (s(0) - s_inf), where
  // exp(M t) = e^(m t) [cosh(d t) I + sinh(d t) / d (M - m I)], m = tr M / 2, d^2 = m^2 - det M.
  function automatic state_t linear(integrator_t p, phase_t f, state_t s0, real t);
    real m11, m12, m21, m22, m, d2, d, w, e_plus, e_minus, ch, sh;
    state_t inf, s;
    inf.vo = settled(p, f);
    inf.vx = -inf.vo / p.a0;
    m11 = (-f.g * f.ctot - p.ci * p.a0 / f.tau) / f.cv;
    m12 = (f.g * p.ci - p.ci / f.tau) / f.cv;
    m21 = -p.a0 / f.tau;
    m22 = -1.0 / f.tau;
    m = (m11 + m22) / 2.0;
    d2 = m * m - (m11 * m22 - m12 * m21);

    // e^(mt) cosh(dt) and e^(mt) sinh(dt)/d, kept apart so that stiff roots don't overflow
    if (d2 > 0.0) begin
      d = $sqrt(d2);
      e_plus = $exp((m + d) * t);
      e_minus = $exp((m - d) * t);
      ch = (e_plus + e_minus) / 2.0;
      sh = (d * t < 1.0e-6) ? t * $exp(m * t) : (e_plus - e_minus) / (2.0 * d);
    end else if (d2 < 0.0) begin
      w = $sqrt(-d2);
      ch = $exp(m * t) * $cos(w * t);
      sh = $exp(m * t) * $sin(w * t) / w;
    end else begin
      ch = $exp(m * t);
      sh = t * $exp(m * t);
    end

    s.vx = inf.vx + (ch + sh * (m11 - m)) * (s0.vx - inf.vx) + sh * m12 * (s0.vo - inf.vo);
    s.vo = inf.vo + sh * m21 * (s0.vx - inf.vx) + (ch + sh * (m22 - m)) * (s0.vo - inf.vo);
    return s;
  endfunction

  // Slewing, vo = vo(0) + sign SR t. The virtual ground then follows a first-order law,
  //   vx' = -alpha vx + beta + gamma t
  function automatic state_t slewing(integrator_t p, phase_t f, state_t s0, real sign, real t);
    real alpha, beta, gamma, slope, offset;
    state_t s;
    s.vo = s0.vo + sign * p.slew * t;
    if (f.g == 0.0) begin
      s.vx = s0.vx + p.ci / f.cv * (s.vo - s0.vo);
      return s;
    end
    alpha = f.g * f.ctot / f.cv;
    beta = (f.g * (f.q0 + p.ci * s0.vo) + p.ci * sign * p.slew) / f.cv;
    gamma = f.g * p.ci * sign * p.slew / f.cv;
    slope = gamma / alpha;
    offset = (beta - slope) / alpha;
    s.vx = offset + slope * t + (s0.vx - offset) * $exp(-alpha * t);
    return s;
  endfunction

  // Ideal OTA (infinite GBW): vo = -A0 vx, one state
  function automatic state_t ideal(integrator_t p, phase_t f, state_t s0, real t);
    state_t s, inf;
    real rate;
    inf.vo = settled(p, f);
    inf.vx = -inf.vo / p.a0;
    rate = f.g * (f.ctot + p.a0 * p.ci) / (f.cv + p.a0 * p.ci);
    s.vx = inf.vx + (-s0.vo / p.a0 - inf.vx) * $exp(-rate * t);
    s.vo = -p.a0 * s.vx;
    return s;
  endfunction

  // the linear OTA asks for more than SR, or a slewing one for no more
  function automatic bit mode_ends(integrator_t p, phase_t f, state_t s, bit slew_mode, real sign);
    real rate = demand(p, f, s);
    return slew_mode ? sign * rate <= p.slew : (rate > p.slew || rate < -p.slew);
  endfunction

  function automatic state_t advance(integrator_t p, phase_t f, state_t s0, bit slew_mode, real sign, real t);
    return slew_mode ? slewing(p, f, s0, sign, t) : linear(p, f, s0, t);
  endfunction

  // One integrating phase: the output at the end of the window. charge is what the bottom plates'
  // step puts on the top-plate node (C V); x[n+1] = a x[n] + b w[n] is its fully settled form.
  function automatic real integrate(integrator_t p, real vo0, real charge, real window);
    phase_t f;
    state_t start, s, probe;
    bit slew_mode;
    real sign, origin, previous, now, low, high, mid;

    start.vo = vo0;
    start.vx = -vo0 / p.a0;
    f = phase_of(p, -charge + p.cpi * start.vx + p.ci * (start.vx - start.vo));
    if (p.gbw > 1.0e300)
      return ideal(p, f, start, window).vo;

    // Scan the window; at each change of mode, find its time by bisection and restart the closed
    // form from there. The grid is geometric near the start, where a fast loop's rate peaks well
    // inside the first even step.
    slew_mode = 0;
    sign = 1.0;
    origin = 0.0;
    previous = 0.0;
    for (int k = 1; k <= LOG_STEPS + SCAN_STEPS; k++) begin
      now = (k <= LOG_STEPS) ? window / SCAN_STEPS * $pow(2.0, k - LOG_STEPS - 1) : window * (k - LOG_STEPS) / SCAN_STEPS;
      s = advance(p, f, start, slew_mode, sign, now - origin);
      if (mode_ends(p, f, s, slew_mode, sign)) begin
        low = previous - origin;
        high = now - origin;
        for (int n = 0; n < BISECTIONS; n++) begin
          mid = (low + high) / 2.0;
          probe = advance(p, f, start, slew_mode, sign, mid);
          if (mode_ends(p, f, probe, slew_mode, sign))
            high = mid;
          else
            low = mid;
        end
        start = advance(p, f, start, slew_mode, sign, high);
        if (!slew_mode)
          sign = (demand(p, f, start) > 0.0) ? 1.0 : -1.0;
        origin = origin + high;
        slew_mode = !slew_mode;
      end
      previous = (now > origin) ? now : origin;
    end
    return advance(p, f, start, slew_mode, sign, window - origin).vo;
  endfunction

  // TRACKING
  // Each side lags its input by tau = R(v) C of the bootstrapped switch, and keeps a residue of the
  // level that its plates held before p1.
  function automatic real switch_r(params_t p, real v);
    int k;
    if (v <= p.track_vin[0])
      return p.track_r[0];
    for (k = 1; k < TRACK_POINTS; k++)
      if (v <= p.track_vin[k])
        return p.track_r[k - 1] + (p.track_r[k] - p.track_r[k - 1]) * (v - p.track_vin[k - 1])
               / (p.track_vin[k] - p.track_vin[k - 1]);
    return p.track_r[TRACK_POINTS - 1];
  endfunction

  function automatic real tracked(params_t p, real vin, real rate, real previous);
    real tau;
    tau = (switch_r(p, INPUT_CM + vin / 2.0) + switch_r(p, INPUT_CM - vin / 2.0)) / 2.0 * p.track_c;
    return vin - tau * rate + (previous - vin) * $exp(-T_TRACK / tau);
  endfunction

  // QUANTIZER
  function automatic logic [UNITS-1:0] thermometer(params_t p, real y);
    logic [UNITS-1:0] t;
    for (int k = 0; k < UNITS; k++)
      t[k] = (y > p.thr[k] * FULL_SCALE);
    return t;
  endfunction

  // DAC
  // A selected unit takes VREFP on its p side and VREFN on its n side. Both sides sit at the input's
  // common mode, so only the sum of a unit's two capacitors carries the difference.
  function automatic real unit_c(params_t p, int k);
    return (p.dac_p[k] + p.dac_n[k]) / 2.0;
  endfunction

  function automatic real dac_charge(params_t p, real sample, logic [UNITS-1:0] sel);
    real q = 0.0;
    for (int k = 0; k < UNITS; k++)
      q += unit_c(p, k) * (sample - (sel[k] ? REFERENCE : -REFERENCE));
    return q;
  endfunction

  function automatic real dac_level(params_t p, logic [UNITS-1:0] sel);
    real q = 0.0, c = 0.0;
    for (int k = 0; k < UNITS; k++) begin
      q += unit_c(p, k) * (sel[k] ? REFERENCE : -REFERENCE);
      c += unit_c(p, k);
    end
    return q / c;
  endfunction

  // THERMAL NOISE
  // xorshift64* and Box-Muller, so every simulator draws the same seeded sequence
  function automatic longint unsigned next_state(longint unsigned state);
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return state;
  endfunction

  function automatic real uniform(longint unsigned state);
    longint unsigned scrambled = state * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

endpackage
