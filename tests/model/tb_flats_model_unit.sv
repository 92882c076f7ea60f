// Unit checks of the integrators' phases against closed forms worked by hand.
module tb_flats_model_unit;

  import flats_model_pkg::*;

  int failures = 0;

  task automatic expect_near(string what, real got, real want, real tolerance);
    real error = got - want;
    if (error < 0.0)
      error = -error;
    if (error > tolerance) begin
      failures++;
      $display("FAIL %s: %.9g, expected %.9g (tolerance %.3g)", what, got, want, tolerance);
    end else
      $display("ok   %s: %.9g", what, got);
  endtask

  // one pole: the mirror's pole and zero cancel far above the loop
  function automatic ota_t one_pole(real a0, real gbw);
    ota_t o;
    o.a0 = a0;
    o.pole1 = gbw / a0;
    o.pole2 = 1.0e12;
    o.zero = 1.0e12;
    return o;
  endfunction

  function automatic integrator_t typical();
    integrator_t p;
    p.run = one_pole(92.5, 279.5e6);
    p.hold = one_pole(92.5, 220.0e6);
    p.gbw = 279.5e6;
    p.slew = 159.9e6;
    p.ci = 358.2e-15;
    p.cs = 350e-15;
    p.cpi = 667.1e-15;
    p.cps = 81.53e-15;
    p.rs = 400.0;
    p.out_hold = 1.2e-12;
    p.joined = 0.74e-12;
    return p;
  endfunction

  function automatic real run(integrator_t p, real vo, real charge, real window);
    return integrate(segment(p, p.run, p.cs + p.cps, window), resting(p.run, vo), charge).vo;
  endfunction

  // vt from the charge, the current through Rs, the OTA and the mirror, as the solver's comments give them
  function automatic state_t euler(integrator_t p, state_t x, real charge, real window);
    real cx, cv, q, vt, current, rate, mirror, h;
    h = 0.02e-12;
    cx = p.cs + p.cps;
    cv = p.cpi + p.ci;
    q = -charge + cv * x.vx - p.ci * x.vo;
    for (int k = 0; k < int'(window / h); k++) begin
      vt = (q - cv * x.vx + p.ci * x.vo) / cx;
      current = (vt - x.vx) / p.rs;
      rate = TWO_PI * p.run.pole1 * (-p.run.a0 * (p.run.pole2 / p.run.zero * x.vx + x.n) - x.vo);
      mirror = TWO_PI * p.run.pole2 * ((1.0 - p.run.pole2 / p.run.zero) * x.vx - x.n);
      x.vx += h * (current + p.ci * rate) / cv;
      x.n += h * mirror;
      x.vo += h * rate;
    end
    return x;
  endfunction

  initial begin
    integrator_t p;
    segment_t s;
    state_t x, y;
    real a, b, d, vo, infinity, q, rate, target, window;

    // NOTHING SWITCHED
    // Cs = Cps = 0 moves no charge, so a = 1 whatever A0 and Cpi are
    p = typical();
    p.cs = 0.0;
    p.cps = 0.0;
    expect_near("Cs = 0 keeps the state", run(p, 0.1, 0.0, 11.5e-9), 0.1, 1e-12);

    // SPECIFICATION'S LEAK
    // Cpi = 0, settled: a = (A0+1)Ci / ((A0+1)Ci + Cs + Cps), b = A0 Cs / (same)
    p = typical();
    p.cpi = 0.0;
    d = (p.run.a0 + 1.0) * p.ci + p.cs + p.cps;
    a = (p.run.a0 + 1.0) * p.ci / d;
    b = p.run.a0 * p.cs / d;
    vo = run(p, 0.1, p.cs * 0.05, 1.0e-6);
    expect_near("Cpi = 0 gives the leak formula", vo, a * 0.1 + b * 0.05, 1e-9);
    expect_near("leak a alone", run(p, 0.1, 0.0, 1.0e-6), a * 0.1, 1e-9);

    // WITH CPI
    // a = ((A0+1)Ci + Cpi) / D, b = A0 Cs / D, D = (A0+1)Ci + Cs + Cps + Cpi
    p = typical();
    d = (p.run.a0 + 1.0) * p.ci + p.cs + p.cps + p.cpi;
    vo = run(p, -0.05, p.cs * 0.1, 1.0e-6);
    expect_near("Cpi on the virtual ground", vo, ((p.run.a0 + 1.0) * p.ci + p.cpi) / d * -0.05 + p.run.a0 * p.cs / d * 0.1, 1e-9);

    // TWO POLES
    // the mirror's pole and zero leave the settled charge as it is
    p = typical();
    p.run.pole2 = 1.2e9;
    p.run.zero = 2.4e9;
    vo = run(p, -0.05, p.cs * 0.1, 1.0e-6);
    expect_near("two poles settle to the same charge", vo, ((p.run.a0 + 1.0) * p.ci + p.cpi) / d * -0.05 + p.run.a0 * p.cs / d * 0.1, 1e-9);

    // against the same equations stepped by explicit Euler at 0.02 ps, with no slewing
    p.slew = 1.0e12;
    x = euler(p, resting(p.run, -0.05), p.cs * 0.1, 4.0e-9);
    expect_near("two poles against a fine Euler run", run(p, -0.05, p.cs * 0.1, 4.0e-9), x.vo, 1e-5);

    // INFINITE GAIN-BANDWIDTH
    // the settled charge in the window itself, since only Rs C remains
    p = typical();
    infinity = 1.0e308 * 10.0;
    p.run.pole1 = infinity;
    p.slew = infinity;
    vo = run(p, 0.02, p.cs * 0.15, 11.5e-9);
    expect_near("infinite GBW settles exactly", vo, ((p.run.a0 + 1.0) * p.ci + p.cpi) / d * 0.02 + p.run.a0 * p.cs / d * 0.15, 1e-12);

    // SLEWING
    // With a fast OTA and a small Rs the output ramps at SR from the start: a 2 V settled step
    // at 50 V/us is still slewing at the end of an 11.5 ns window, at 50 V/us x 11.5 ns = 0.575 V.
    p = typical();
    p.run = one_pole(92.5, 1.0e12);
    p.rs = 1.0;
    p.slew = 50.0e6;
    d = (p.run.a0 + 1.0) * p.ci + p.cs + p.cps + p.cpi;
    vo = run(p, 0.0, 2.0 * d / (p.run.a0 * p.cs) * p.cs, 11.5e-9);
    expect_near("slewing all through p2d", vo, 50.0e6 * 11.5e-9, 1e-3);

    // a 0.2 V step slews for about 4 ns and then settles inside the window
    vo = run(p, 0.0, 0.2 * d / (p.run.a0 * p.cs) * p.cs, 11.5e-9);
    expect_near("slewing, then settled", vo, 0.2, 1e-6);

    // and a falling one is the mirror image
    vo = run(p, 0.0, -2.0 * d / (p.run.a0 * p.cs) * p.cs, 11.5e-9);
    expect_near("slewing down", vo, -50.0e6 * 11.5e-9, 1e-3);

    // P1 WITH NOTHING SWITCHED
    // from a state far from rest, the virtual ground's charge Cpi vx + Ci (vx - vo) stays exactly
    p = typical();
    p.hold.pole2 = 1.2e9;
    p.hold.zero = 2.4e9;
    s = segment(p, p.hold, 0.0, 9.2e-9);
    x.vx = 0.01;
    x.n = -0.004;
    x.vo = 0.2;
    q = p.cpi * x.vx + p.ci * (x.vx - x.vo);
    y = hold(s, x);
    expect_near("p1 keeps the charge", (p.cpi * y.vx + p.ci * (y.vx - y.vo)) / q, 1.0, 1e-12);

    // P1 SETTLING
    // One pole and no slewing: after the empty load joins, vo relaxes to -A0 Q / (Cv + A0 Ci) at
    // the closed-loop rate 2 pi pole1 (1 + A0 Ci / Cv).
    p = typical();
    p.slew = 1.0e12;
    window = 6.0e-9;
    x = share(p, resting(p.hold, 0.3));
    q = p.cpi * x.vx + p.ci * (x.vx - x.vo);
    target = -p.hold.a0 * q / (p.cpi + p.ci + p.hold.a0 * p.ci);
    rate = TWO_PI * p.hold.pole1 * (1.0 + p.hold.a0 * p.ci / (p.cpi + p.ci));
    expect_near("load joins empty", x.vo, 0.3 * (1.0 - p.joined / p.out_hold), 1e-12);
    y = hold(segment(p, p.hold, 0.0, window), x);
    expect_near("p1 settling against the hand calculation", y.vo, target + (x.vo - target) * $exp(-rate * window), 1e-9);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
