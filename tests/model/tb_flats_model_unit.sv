// Unit checks of the integrating-phase settling against closed forms worked by hand.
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

  function automatic integrator_t typical();
    integrator_t p;
    p.a0 = 92.5;
    p.gbw = 279.5e6;
    p.slew = 159.9e6;
    p.ci = 358.2e-15;
    p.cs = 350e-15;
    p.cpi = 667.1e-15;
    p.cps = 81.53e-15;
    p.rs = 400.0;
    return p;
  endfunction

  initial begin
    integrator_t p;
    real a, b, d, vo, infinity;

    // NOTHING SWITCHED
    // Cs = Cps = 0 moves no charge, so a = 1 whatever A0 and Cpi are
    p = typical();
    p.cs = 0.0;
    p.cps = 0.0;
    expect_near("Cs = 0 keeps the state", integrate(p, 0.1, 0.0, T_INT1), 0.1, 1e-12);

    // SPECIFICATION'S LEAK
    // Cpi = 0, settled: a = (A0+1)Ci / ((A0+1)Ci + Cs + Cps), b = A0 Cs / (same)
    p = typical();
    p.cpi = 0.0;
    d = (p.a0 + 1.0) * p.ci + p.cs + p.cps;
    a = (p.a0 + 1.0) * p.ci / d;
    b = p.a0 * p.cs / d;
    vo = integrate(p, 0.1, p.cs * 0.05, 1.0e-6);
    expect_near("Cpi = 0 gives the leak formula", vo, a * 0.1 + b * 0.05, 1e-9);
    expect_near("leak a alone", integrate(p, 0.1, 0.0, 1.0e-6), a * 0.1, 1e-9);

    // WITH CPI
    // a = ((A0+1)Ci + Cpi) / D, b = A0 Cs / D, D = (A0+1)Ci + Cs + Cps + Cpi
    p = typical();
    d = (p.a0 + 1.0) * p.ci + p.cs + p.cps + p.cpi;
    vo = integrate(p, -0.05, p.cs * 0.1, 1.0e-6);
    expect_near("Cpi on the virtual ground", vo, ((p.a0 + 1.0) * p.ci + p.cpi) / d * -0.05 + p.a0 * p.cs / d * 0.1, 1e-9);

    // INFINITE GAIN-BANDWIDTH
    // the settled charge in the window itself, since only Rs C remains
    p = typical();
    infinity = 1.0e308 * 10.0;
    p.gbw = infinity;
    p.slew = infinity;
    d = (p.a0 + 1.0) * p.ci + p.cs + p.cps + p.cpi;
    vo = integrate(p, 0.02, p.cs * 0.15, T_INT1);
    expect_near("infinite GBW settles exactly", vo, ((p.a0 + 1.0) * p.ci + p.cpi) / d * 0.02 + p.a0 * p.cs / d * 0.15, 1e-12);

    // SLEWING
    // With a fast OTA and a small Rs the output ramps at SR from the start: a 2 V settled step
    // at 50 V/us is still slewing at the end of p2d, at 50 V/us x 11.5 ns = 0.575 V.
    p = typical();
    p.gbw = 1.0e12;
    p.rs = 1.0;
    p.slew = 50.0e6;
    d = (p.a0 + 1.0) * p.ci + p.cs + p.cps + p.cpi;
    vo = integrate(p, 0.0, 2.0 * d / (p.a0 * p.cs) * p.cs, T_INT1);
    expect_near("slewing all through p2d", vo, 50.0e6 * T_INT1, 1e-3);

    // a 0.2 V step slews for about 4 ns and then settles inside the window
    vo = integrate(p, 0.0, 0.2 * d / (p.a0 * p.cs) * p.cs, T_INT1);
    expect_near("slewing, then settled", vo, 0.2, 1e-6);

    // and a falling one is the mirror image
    vo = integrate(p, 0.0, -2.0 * d / (p.a0 * p.cs) * p.cs, T_INT1);
    expect_near("slewing down", vo, -50.0e6 * T_INT1, 1e-3);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
