// Real-number model of the FLATS loop around the DWA logic itself.
module flats_model
  import flats_model_pkg::*;
(
  input  logic       p1,          // tracking; the comparators decide at its fall
  input  logic       p2,          // integrating; both phases of the integrators are solved at its fall
  input  logic       rst_n,
  input  logic       dwa_en,
  input  real        vin,         // V, differential
  input  real        vin_rate,    // V/s
  output logic [6:0] t,
  output logic [6:0] sel,
  output logic [2:0] d,
  output real        x1,          // outputs as the next stage takes them, at p1e's fall
  output real        x2,
  output real        y
);

  params_t         params;
  loop_t           loop;
  state_t          state1;
  state_t          state2;
  real             sample;        // input held on the DAC plates
  real             plates;        // level the plates held before tracking
  real             sigma;         // V per sample
  logic            rst_sync_n;
  longint unsigned noise_state;

  // PARAMETERS AND NOISE
  // The in-band estimate is spread over the whole Nyquist band, so a sample carries sqrt(OSR) times it.
  initial begin
    string path;
    longint unsigned seed;
    int noise_on;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "flats_model: no +params=FILE");
    // a settling step needs int1 alone, and the loop then never runs
    params = read_params(path, !$test$plusargs("step"));
    loop = loop_of(params);
    if (!$value$plusargs("noise_seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("noise=%d", noise_on))
      noise_on = 1;
    noise_state = next_state(seed * 64'h9E3779B97F4A7C15 + 1);
    sigma = (noise_on != 0) ? params.noise_in_rms * $sqrt(OSR) : 0.0;
    state1 = resting(params.int1.hold, 0.0);
    state2 = resting(params.int2.hold, 0.0);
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
    return $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
  endfunction

  // SAMPLING AND DECISION
  always @(negedge p1) begin
    sample = tracked(params, vin, vin_rate, plates) + sigma * gaussian();
    y = sample + params.c1 * x1 + params.c2 * x2;
    t = thermometer(params, y);
  end

  // DWA
  // the integrators leave their reset with the logic's synchronised reset, as in the circuit
  flats_dwa dwa (.clk(p1), .rst_n, .dwa_en, .t, .sel, .d, .rst_sync_n);

  // BOTH PHASES
  // int1 integrates the input less the DAC, int2 the x1 that it sampled in the last p1; then both
  // hold through p1 with the next stage on their outputs, and x1 and x2 are taken at p1e's fall.
  always @(negedge p2) begin
    cycle_t first, second;
    if (!rst_sync_n) begin
      state1 = resting(params.int1.hold, 0.0);
      state2 = resting(params.int2.hold, 0.0);
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      first = cycle(loop.int1, state1, dac_charge(params, sample, sel));
      second = cycle(loop.int2, state2, params.int2.cs * x1);
      state1 = first.next;
      state2 = second.next;
      x1 = first.taken.vo;
      x2 = second.taken.vo;
    end
    plates = dac_level(params, sel);
  end

endmodule
