// Real-number model of the FLATS loop around the DWA logic itself.
module flats_model
  import flats_model_pkg::*;
(
  input  logic       p1,          // tracking; the comparators decide at its fall
  input  logic       p2,          // integrating; states are taken at its fall
  input  logic       rst_n,
  input  logic       dwa_en,
  input  real        vin,         // V, differential
  input  real        vin_rate,    // V/s
  output logic [6:0] t,
  output logic [6:0] sel,
  output logic [2:0] d,
  output real        x1,
  output real        x2,
  output real        y
);

  params_t         params;
  real             sample;        // input held on the DAC plates
  real             plates;        // level the plates held before tracking
  real             sigma;         // V per sample
  longint unsigned noise_state;

  // PARAMETERS AND NOISE
  // The in-band estimate is spread over the whole Nyquist band, so a sample carries sqrt(OSR) times it.
  initial begin
    string path;
    longint unsigned seed;
    int noise_on;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "flats_model: no +params=FILE");
    params = read_params(path);
    params.int1.cs = 0.0;
    for (int k = 0; k < UNITS; k++)
      params.int1.cs += unit_c(params, k);
    if (!$value$plusargs("noise_seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("noise=%d", noise_on))
      noise_on = 1;
    noise_state = next_state(seed * 64'h9E3779B97F4A7C15 + 1);
    sigma = (noise_on != 0) ? params.noise_in_rms * $sqrt(OSR) : 0.0;
    x1 = 0.0;
    x2 = 0.0;
    y = 0.0;
    plates = 0.0;
    t = '0;
  end

  function automatic real gaussian();
    real u1, u2;
    noise_state = next_state(noise_state);
    u1 = uniform(noise_state);
    noise_state = next_state(noise_state);
    u2 = uniform(noise_state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  // SAMPLING AND DECISION
  always @(negedge p1) begin
    sample = tracked(params, vin, vin_rate, plates) + sigma * gaussian();
    y = sample + params.c1 * x1 + params.c2 * x2;
    t = thermometer(params, y);
  end

  // DWA
  // The model's integrators keep RST_N, so the synchronised reset is left open.
  /* verilator lint_off PINCONNECTEMPTY */
  flats_dwa dwa (.clk(p1), .rst_n, .dwa_en, .t, .sel, .d, .rst_sync_n());
  /* verilator lint_on PINCONNECTEMPTY */

  // INTEGRATING PHASE
  // Both stages integrate in p2: int1 the input less the DAC, int2 the x1 that it sampled in p1.
  always @(negedge p2) begin
    real x1_next;
    if (!rst_n) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      x1_next = integrate(params.int1, x1, dac_charge(params, sample, sel), T_INT1);
      x2 = integrate(params.int2, x2, params.int2.cs * x1, T_INT2);
      x1 = x1_next;
    end
    plates = dac_level(params, sel);
  end

endmodule
