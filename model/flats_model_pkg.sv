// Real-number blocks of the FLATS loop: integrating-phase settling, tracking, quantizer and DAC.
package flats_model_pkg;

  // LEVELS
  localparam real PERIOD = 25.0e-9;
  localparam real FULL_SCALE = 0.6;      // V, differential amplitude of 0 dBFS
  localparam real INPUT_CM = 0.9;
  localparam real OSR = 20.0;
  localparam int  UNITS = 7;
  localparam int  TRACK_POINTS = 9;
  localparam real STEP = 0.05e-9;        // longest step of the phase solver
  localparam real TWO_PI = 6.28318530717959;

  // OTA INTO ITS LOAD
  // A(f) = A0 (1 + jf/zero) / ((1 + jf/pole1)(1 + jf/pole2)), fitted to the AC run of one phase
  typedef struct {
    real a0;
    real pole1;                          // Hz, output node
    real pole2;                          // Hz, mirror
    real zero;                           // Hz, negative in the right half-plane
  } ota_t;

  typedef struct {
    ota_t run;                           // integrating phase
    ota_t hold;                          // p1, with the next stage sampling the output
    real gbw;                            // Hz, unity crossing of the integrating phase
    real slew;                           // V/s, differential, the lower bound of rise and fall
    real ci;
    real cs;
    real cpi;                            // stays on the virtual ground
    real cps;                            // switched with Cs
    real rs;                             // ohm, charge path of the integrating phase
    real out_hold;                       // output capacitance in p1, per side
    real joined;                          // its part that joins empty at p1's rise
  } integrator_t;

  // PHASE TABLE
  // clock edges after the fall of p1, from the phases bench of the corner
  typedef struct {
    real p2_rise;
    real p2d_rise;
    real p2_fall;
    real p1_rise;
    real p1e_fall;
  } phases_t;

  typedef struct {
    integrator_t int1;
    integrator_t int2;
    phases_t phases;
    real track_vin[TRACK_POINTS];
    real track_r[TRACK_POINTS];
    real track_c;
    real thr[UNITS];                     // FS, referred to y
    real dac_p[UNITS];
    real dac_n[UNITS];
    real c1;
    real c2;
    real vref;                           // VREFP - VREFN at the DAC plates in p2d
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

  function automatic ota_t take_ota(ref real values[string], ref bit used[string], input string prefix);
    ota_t o;
    o.a0 = take(values, used, {prefix, "a0"});
    o.pole1 = take(values, used, {prefix, "pole1_hz"});
    o.pole2 = take(values, used, {prefix, "pole2_hz"});
    o.zero = take(values, used, {prefix, "zero_hz"});
    if (!(o.a0 > 0.0 && o.pole1 > 0.0 && o.pole2 >= o.pole1 && (o.zero > 0.0 || o.zero < 0.0)))
      $fatal(1, "parameter file: the OTA fit %s has a value out of range", prefix);
    return o;
  endfunction

  function automatic integrator_t take_integrator(ref real values[string], ref bit used[string], input string stage);
    integrator_t p;
    p.run = take_ota(values, used, {stage, "_"});
    p.hold = take_ota(values, used, {stage, "_hold_"});
    p.gbw = take(values, used, {stage, "_gbw_hz"});
    p.slew = take(values, used, {stage, "_slew_v_per_s"});
    p.ci = take(values, used, {stage, "_ci_f"});
    p.cs = take(values, used, {stage, "_cs_f"});
    p.cpi = take(values, used, {stage, "_cpi_f"});
    p.cps = take(values, used, {stage, "_cps_f"});
    p.rs = take(values, used, {stage, "_rs_ohm"});
    p.out_hold = take(values, used, {stage, "_out_hold_f"});
    p.joined = take(values, used, {stage, "_join_f"});
    if (!(p.gbw > 0.0 && p.slew > 0.0 && p.ci > 0.0 && p.cs >= 0.0 && p.cpi >= 0.0 && p.cps >= 0.0 && p.rs > 0.0
          && p.joined >= 0.0 && p.out_hold > p.joined))
      $fatal(1, "parameter file: %s has a value out of range", stage);
    return p;
  endfunction

  function automatic phases_t take_phases(ref real values[string], ref bit used[string]);
    phases_t f;
    f.p2_rise = take(values, used, "phase_p2_rise_s");
    f.p2d_rise = take(values, used, "phase_p2d_rise_s");
    f.p2_fall = take(values, used, "phase_p2_fall_s");
    f.p1_rise = take(values, used, "phase_p1_rise_s");
    f.p1e_fall = take(values, used, "phase_p1e_fall_s");
    if (!(0.0 < f.p2_rise && f.p2_rise <= f.p2d_rise && f.p2d_rise < f.p2_fall && f.p2_fall <= f.p1_rise
          && f.p1_rise < f.p1e_fall && f.p1e_fall < PERIOD))
      $fatal(1, "parameter file: the clock edges are out of order or beyond one period");
    return f;
  endfunction

  // A file for int1 alone (whole = 0) needs int1, the clock edges, the DAC units and the reference.
  function automatic params_t read_params(input string path, input bit whole = 1'b1);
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
    p.phases = take_phases(values, used);
    for (int k = 0; k < UNITS; k++) begin
      p.dac_p[k] = take(values, used, $sformatf("dac_p_%0d", k));
      p.dac_n[k] = take(values, used, $sformatf("dac_n_%0d", k));
      if (!(p.dac_p[k] > 0.0 && p.dac_n[k] > 0.0))
        $fatal(1, "parameter file: DAC unit %0d is not positive", k);
    end
    p.vref = take(values, used, "vref_v");
    if (!(p.vref > 0.3 && p.vref < 0.9))
      $fatal(1, "parameter file: vref_v out of range");
    if (!whole)
      return p;

    p.int2 = take_integrator(values, used, "int2");
    for (int k = 0; k < TRACK_POINTS; k++) begin
      p.track_vin[k] = take(values, used, $sformatf("track_vin_v_%0d", k));
      p.track_r[k] = take(values, used, $sformatf("track_r_ohm_%0d", k));
      if (!(p.track_r[k] > 0.0) || (k > 0 && !(p.track_vin[k] > p.track_vin[k - 1])))
        $fatal(1, "parameter file: the switch table must rise in vin with positive resistance");
    end
    p.track_c = take(values, used, "track_c_f");
    for (int k = 0; k < UNITS; k++)
      p.thr[k] = take(values, used, $sformatf("thr_%0d", k));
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

  // WINDOWS
  // int1's charge moves from p2d's rise, int2's from p2's; both hand over at p2's fall, and the
  // next stage takes the output at p1e's fall
  function automatic real window_int1(phases_t f);
    return f.p2_fall - f.p2d_rise;
  endfunction

  function automatic real window_int2(phases_t f);
    return f.p2_fall - f.p2_rise;
  endfunction

  function automatic real window_track(phases_t f);
    return f.p1e_fall - f.p1_rise;
  endfunction

  // INTEGRATOR STATE
  // vx is the virtual ground, vo the output, and n the mirror's state: the OTA drives
  //   vo' = 2 pi pole1 (-A0 m - vo),  m = k vx + n,  n' = 2 pi pole2 ((1 - k) vx - n),  k = pole2 / zero
  // or +-SR while the rate it asks for is beyond SR. In the integrating phase the top plates
  // (Cx = Cs + Cps) reach the virtual ground through Rs, and charge is conserved on {top plate,
  // virtual ground}:
  //   Q = Cx vt + Cpi vx + Ci (vx - vo)
  // In p1 the top plates are gone (Cx = 0), so vx follows vo through Ci.

  typedef struct {
    real vx;
    real n;
    real vo;
  } state_t;

  typedef struct {
    real e[9];                           // row-major 3 x 3
  } matrix_t;

  typedef struct {
    ota_t ota;
    real cx;
    real cv;                             // Cpi + Ci
    real ci;
    real g;                              // 1 / Rs
    real slew;
    real h;                              // step
    int steps;
    matrix_t phi;                        // exp(M h) of the linear mode
  } segment_t;

  function automatic real mirror_k(ota_t o);
    return o.pole2 / o.zero;
  endfunction

  function automatic matrix_t product(matrix_t a, matrix_t b);
    matrix_t c;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        c.e[3 * i + j] = 0.0;
        for (int k = 0; k < 3; k++)
          c.e[3 * i + j] += a.e[3 * i + k] * b.e[3 * k + j];
      end
    return c;
  endfunction

  // exp(A) by scaling and squaring of a Taylor series
  function automatic matrix_t exponential(matrix_t a);
    matrix_t term, sum;
    real norm, row;
    int squarings;
    norm = 0.0;
    for (int i = 0; i < 3; i++) begin
      row = 0.0;
      for (int j = 0; j < 3; j++)
        row += (a.e[3 * i + j] < 0.0) ? -a.e[3 * i + j] : a.e[3 * i + j];
      norm = (row > norm) ? row : norm;
    end
    if (!(norm < 1.0e30))
      $fatal(1, "flats_model: a phase's dynamics are not finite");
    squarings = 0;
    while (norm > 0.25) begin
      norm /= 2.0;
      squarings++;
    end
    for (int k = 0; k < 9; k++) begin
      a.e[k] = a.e[k] / $pow(2.0, squarings);
      sum.e[k] = (k % 4 == 0) ? 1.0 : 0.0;
      term.e[k] = sum.e[k];
    end
    for (int order = 1; order <= 12; order++) begin
      term = product(term, a);
      for (int k = 0; k < 9; k++) begin
        term.e[k] = term.e[k] / order;
        sum.e[k] += term.e[k];
      end
    end
    for (int k = 0; k < squarings; k++)
      sum = product(sum, sum);
    return sum;
  endfunction

  // Linear mode about the settled state, rows vx, n, vo:
  //   vo' = w1 (-A0 (k vx + n) - vo)
  //   n'  = w2 ((1 - k) vx - n)
  //   vx' = (g (vt - vx) + Ci vo') / Cv,  with vt - vx = -(Cx + Cv) vx / Cx + Ci vo / Cx
  function automatic matrix_t dynamics(segment_t s);
    matrix_t m;
    real w1, w2, k;
    w1 = TWO_PI * s.ota.pole1;
    w2 = TWO_PI * s.ota.pole2;
    k = mirror_k(s.ota);
    m.e[6] = -w1 * s.ota.a0 * k;
    m.e[7] = -w1 * s.ota.a0;
    m.e[8] = -w1;
    m.e[3] = w2 * (1.0 - k);
    m.e[4] = -w2;
    m.e[5] = 0.0;
    for (int j = 0; j < 3; j++)
      m.e[j] = s.ci * m.e[6 + j] / s.cv;
    if (s.cx > 0.0) begin
      m.e[0] += -s.g * (s.cx + s.cv) / (s.cx * s.cv);
      m.e[2] += s.g * s.ci / (s.cx * s.cv);
    end
    return m;
  endfunction

  function automatic segment_t segment(integrator_t p, ota_t o, real cx, real window);
    segment_t s;
    matrix_t m;
    s.ota = o;
    s.cx = cx;
    s.cv = p.cpi + p.ci;
    s.ci = p.ci;
    s.g = 1.0 / p.rs;
    s.slew = p.slew;
    s.steps = (window > 0.0) ? int'($ceil(window / STEP)) : 0;
    s.h = (s.steps > 0) ? window / s.steps : 0.0;
    for (int k = 0; k < 9; k++)
      s.phi.e[k] = 0.0;
    if (s.ota.pole1 > 1.0e300)
      return s;
    m = dynamics(s);
    for (int k = 0; k < 9; k++)
      m.e[k] = m.e[k] * s.h;
    s.phi = exponential(m);
    return s;
  endfunction

  // the charge of the node set, and the state that it settles to
  function automatic real charge_of(segment_t s, state_t x, real vt);
    return s.cx * vt + s.cv * x.vx - s.ci * x.vo;
  endfunction

  function automatic state_t settled(segment_t s, real q);
    state_t x;
    x.vx = q / (s.cx + s.cv + s.ota.a0 * s.ci);
    x.n = (1.0 - mirror_k(s.ota)) * x.vx;
    x.vo = -s.ota.a0 * x.vx;
    return x;
  endfunction

  // a state held long at output vo
  function automatic state_t resting(ota_t o, real vo);
    state_t x;
    x.vo = vo;
    x.vx = -vo / o.a0;
    x.n = (1.0 - mirror_k(o)) * x.vx;
    return x;
  endfunction

  function automatic real demand(segment_t s, state_t x);
    return TWO_PI * s.ota.pole1 * (-s.ota.a0 * (mirror_k(s.ota) * x.vx + x.n) - x.vo);
  endfunction

  function automatic state_t linear_step(segment_t s, state_t x, state_t target);
    real e[3], f[3];
    state_t y;
    e[0] = x.vx - target.vx;
    e[1] = x.n - target.n;
    e[2] = x.vo - target.vo;
    for (int i = 0; i < 3; i++)
      f[i] = s.phi.e[3 * i] * e[0] + s.phi.e[3 * i + 1] * e[1] + s.phi.e[3 * i + 2] * e[2];
    y.vx = target.vx + f[0];
    y.n = target.n + f[1];
    y.vo = target.vo + f[2];
    return y;
  endfunction

  // Slewing over one step: vo ramps at sign SR, vx follows a first-order law
  //   vx' = -alpha vx + beta + gamma t
  // (or the ramp through Ci alone when Cx = 0), and the mirror follows vx.
  function automatic state_t slew_step(segment_t s, state_t x, real q, real sign);
    real rate, alpha, beta, gamma, slope, offset, decay, w2, k, t, residue;
    state_t y;
    t = s.h;
    rate = sign * s.slew;
    y.vo = x.vo + rate * t;
    if (s.cx > 0.0) begin
      alpha = s.g * (s.cx + s.cv) / (s.cx * s.cv);
      beta = (s.g * (q + s.ci * x.vo) / s.cx + s.ci * rate) / s.cv;
      gamma = s.g * s.ci * rate / (s.cx * s.cv);
      slope = gamma / alpha;
      offset = (beta - slope) / alpha;
      decay = x.vx - offset;
    end else begin
      alpha = 0.0;
      slope = s.ci * rate / s.cv;
      offset = x.vx;
      decay = 0.0;
    end
    y.vx = offset + slope * t + decay * $exp(-alpha * t);

    // n' = w2 ((1 - k) vx - n) driven by offset + slope t + decay e^(-alpha t)
    w2 = TWO_PI * s.ota.pole2;
    k = mirror_k(s.ota);
    if (w2 == alpha)
      alpha = alpha * (1.0 + 1.0e-9);
    residue = (1.0 - k) * w2 * decay / (w2 - alpha);
    y.n = (1.0 - k) * (offset + slope * t - slope / w2) + residue * $exp(-alpha * t)
          + (x.n - (1.0 - k) * (offset - slope / w2) - residue) * $exp(-w2 * t);
    return y;
  endfunction

  // One segment from state x with the node set's charge q, step by step: linear exactly, or slewing
  // while the OTA asks for more than SR.
  // A linear step that moves the output faster than SR on average slewed within it, although the
  // rate at its start was within SR.
  function automatic state_t step(segment_t s, state_t x, real q, state_t target);
    real rate;
    state_t y;
    rate = demand(s, x);
    y = linear_step(s, x, target);
    if (rate > s.slew || y.vo - x.vo > s.slew * s.h)
      return slew_step(s, x, q, 1.0);
    if (rate < -s.slew || y.vo - x.vo < -s.slew * s.h)
      return slew_step(s, x, q, -1.0);
    return y;
  endfunction

  function automatic state_t advance(segment_t s, state_t x, real q);
    state_t target;
    target = settled(s, q);
    for (int k = 0; k < s.steps; k++)
      x = step(s, x, q, target);
    return x;
  endfunction

  // Ideal OTA (infinite gain-bandwidth): vo = -A0 vx, and only Rs Cx remains
  function automatic state_t ideal(segment_t s, state_t x, real q, real t);
    state_t y, target;
    real rate;
    target = settled(s, q);
    rate = s.g * (s.cx + s.cv + s.ota.a0 * s.ci) / (s.cx * (s.cv + s.ota.a0 * s.ci));
    y.vx = target.vx + (x.vx - target.vx) * $exp(-rate * t);
    y.vo = -s.ota.a0 * y.vx;
    y.n = (1.0 - mirror_k(s.ota)) * y.vx;
    return y;
  endfunction

  // INTEGRATING PHASE
  // charge is what the bottom plates' step puts on the top plates (C V), which held the common
  // level; x[n+1] = a x[n] + b w[n] is its fully settled form
  function automatic state_t integrate(segment_t s, state_t x, real charge);
    real q;
    q = -charge + charge_of(s, x, 0.0);
    if (s.ota.pole1 > 1.0e300)
      return ideal(s, x, q, s.h * s.steps);
    return advance(s, x, q);
  endfunction

  // P1
  // The top plates have left, so the node set is the virtual ground alone.
  function automatic state_t hold(segment_t s, state_t x);
    if (s.ota.pole1 > 1.0e300)
      return settled(s, charge_of(s, x, 0.0));
    return advance(s, x, charge_of(s, x, 0.0));
  endfunction

  // An empty capacitor joins the output: it shares the output's charge, and the virtual ground
  // follows through Ci.
  function automatic state_t share(integrator_t p, state_t x);
    real kick;
    kick = -x.vo * p.joined / p.out_hold;
    x.vo += kick;
    x.vx += p.ci * kick / (p.ci + p.cpi);
    return x;
  endfunction

  // ONE CYCLE
  // integrating phase, the gap to p1, the next stage joining at p1's rise, p1 up to p1e's fall where
  // the output is taken, and the rest of p1 up to the next integrating phase
  typedef struct {
    integrator_t p;
    segment_t run;
    segment_t gap;
    segment_t hold;
    segment_t idle;
  } stage_t;

  typedef struct {
    stage_t int1;
    stage_t int2;
  } loop_t;

  typedef struct {
    state_t taken;
    state_t next;
  } cycle_t;

  function automatic stage_t stage_of(integrator_t p, phases_t f, real start);
    stage_t s;
    s.p = p;
    s.run = segment(p, p.run, p.cs + p.cps, f.p2_fall - start);
    s.gap = segment(p, p.hold, 0.0, f.p1_rise - f.p2_fall);
    s.hold = segment(p, p.hold, 0.0, f.p1e_fall - f.p1_rise);
    s.idle = segment(p, p.hold, 0.0, PERIOD - f.p1e_fall + start);
    return s;
  endfunction

  function automatic loop_t loop_of(params_t p);
    loop_t l;
    real cs;
    cs = 0.0;
    for (int k = 0; k < UNITS; k++)
      cs += unit_c(p, k);
    p.int1.cs = cs;
    l.int1 = stage_of(p.int1, p.phases, p.phases.p2d_rise);
    if (p.int2.ci > 0.0)
      l.int2 = stage_of(p.int2, p.phases, p.phases.p2_rise);
    return l;
  endfunction

  function automatic cycle_t cycle(stage_t s, state_t x, real charge);
    cycle_t c;
    x = integrate(s.run, x, charge);
    x = hold(s.gap, x);
    x = share(s.p, x);
    c.taken = hold(s.hold, x);
    c.next = hold(s.idle, c.taken);
    return c;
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
    return vin - tau * rate + (previous - vin) * $exp(-window_track(p.phases) / tau);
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
      q += unit_c(p, k) * (sample - (sel[k] ? p.vref : -p.vref));
    return q;
  endfunction

  function automatic real dac_level(params_t p, logic [UNITS-1:0] sel);
    real q = 0.0, c = 0.0;
    for (int k = 0; k < UNITS; k++) begin
      q += unit_c(p, k) * (sel[k] ? p.vref : -p.vref);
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
