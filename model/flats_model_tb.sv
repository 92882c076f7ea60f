// Runs the FLATS model on a coherent tone or a DC input and writes its output codes.
`timescale 1ns/1ps

module flats_model_tb;

  import flats_model_pkg::*;

  localparam real TAU = 6.28318530717959;
  localparam real SETTLE_WINDOW = 50.0e-9;  // the settle bench holds p2 and reads x1 this long after p2d

  logic       p1 = 1'b1;
  logic       p2 = 1'b0;
  logic       rst_n = 1'b0;
  logic       dwa_en = 1'b1;
  real        vin = 0.0;
  real        vin_rate = 0.0;
  logic [6:0] t;
  logic [6:0] sel;
  logic [2:0] d;
  real        x1, x2, y;

  flats_model model (.p1, .p2, .rst_n, .dwa_en, .vin, .vin_rate, .t, .sel, .d, .x1, .x2, .y);

  function automatic string params_path();
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "flats_model_tb: no +params=FILE");
    return path;
  endfunction

  function automatic logic [UNITS-1:0] first_units(int count);
    return UNITS'((8'd1 << count) - 8'd1);
  endfunction

  // REPLAY
  // Each line of the trace holds one cycle of a transistor run: x1 and x2 at its start, the input
  // and its D. From the states of one line, the model predicts those of the next.
  task automatic replay(string trace_path, string out_path);
    params_t params;
    loop_t   loop;
    cycle_t  first, second;
    state_t  state1, state2;
    real     x1_start, x2_start, level, sample, plates;
    int      code, previous, trace, file, count, cycles;
    string   line;

    params = read_params(params_path());
    loop = loop_of(params);
    trace = $fopen(trace_path, "r");
    if (trace == 0)
      $fatal(1, "flats_model_tb: can't read %s", trace_path);
    file = $fopen(out_path, "w");
    if (file == 0)
      $fatal(1, "flats_model_tb: can't write %s", out_path);
    $fdisplay(file, "# cycle x1_next x2_next");

    // the trace holds D, not the units, so every unit counts at the mean (within 0.4% of each other
    // extracted)
    previous = -1;
    cycles = 0;
    while ($fgets(line, trace) > 0) begin
      if (line.len() == 0 || line.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%f %f %f %d", x1_start, x2_start, level, code);
      if (count != 4 || code < 0 || code > UNITS)
        $fatal(1, "flats_model_tb: %s, not 'x1 x2 vin d': %s", trace_path, line);
      plates = (previous < 0) ? level : params.vref * (2.0 * previous - UNITS) / UNITS;
      sample = tracked(params, level, 0.0, plates);
      state1 = resting(params.int1.hold, x1_start);
      state2 = resting(params.int2.hold, x2_start);
      first = cycle(loop.int1, state1, loop.int1.p.cs * (sample - params.vref * (2.0 * code - UNITS) / UNITS));
      second = cycle(loop.int2, state2, params.int2.cs * x1_start);
      $fdisplay(file, "%0d %.9g %.9g", cycles, first.taken.vo, second.taken.vo);
      previous = code;
      cycles++;
    end
    $fclose(trace);
    $fclose(file);
    if (cycles < 2)
      $fatal(1, "flats_model_tb: %s holds %0d cycles", trace_path, cycles);
  endtask

  // SETTLING STEP
  // The settle bench's step: from reset, one cycle with +0.3 V in and every unit high takes x1 to
  // about -0.3 V, and the next, with 0 V in and every unit low, back up by 0.6 V. The second
  // integrating phase is held as in the bench and written from p2d's rise for SETTLE_WINDOW.
  task automatic settle_step(string out_path);
    params_t  params;
    loop_t    loop;
    cycle_t   first;
    state_t   x, target;
    real      q, time_s;
    int       file;

    params = read_params(params_path(), 1'b0);
    loop = loop_of(params);
    first = cycle(loop.int1, resting(params.int1.hold, 0.0), dac_charge(params, 0.3, first_units(UNITS)));
    x = first.next;

    file = $fopen(out_path, "w");
    if (file == 0)
      $fatal(1, "flats_model_tb: can't write %s", out_path);
    $fdisplay(file, "# time_s x1");
    q = -dac_charge(params, 0.0, first_units(0)) + charge_of(loop.int1.run, x, 0.0);
    target = settled(loop.int1.run, q);
    time_s = 0.0;
    $fdisplay(file, "%.6e %.9g", time_s, x.vo);
    for (int k = 0; k < int'($ceil(SETTLE_WINDOW / loop.int1.run.h)); k++) begin
      x = step(loop.int1.run, x, q, target);
      time_s += loop.int1.run.h;
      $fdisplay(file, "%.6e %.9g", time_s, x.vo);
    end
    $fclose(file);
  endtask

  // RECORD
  // a coherent tone or a DC input, one code a cycle after the warm-up
  task automatic record(string out_path);
    int    samples, warmup, bin, file, dwa;
    bit    dc_mode;
    real   amplitude_dbfs, amplitude, dc, frequency, now;

    if (!$value$plusargs("samples=%d", samples))
      samples = 8192;
    if (!$value$plusargs("warmup=%d", warmup))
      warmup = 256;
    if (!$value$plusargs("dwa=%d", dwa))
      dwa = 1;
    dc_mode = ($value$plusargs("dc=%f", dc) != 0);
    if (!dc_mode) begin
      if (!$value$plusargs("bin=%d", bin) || !$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs))
        $fatal(1, "flats_model_tb: give +dc=X, or +bin=K and +amplitude_dbfs=A");
      amplitude = FULL_SCALE * $pow(10.0, amplitude_dbfs / 20.0);
      frequency = bin / (samples * PERIOD);
    end
    dwa_en = (dwa != 0);

    file = $fopen(out_path, "w");
    if (file == 0)
      $fatal(1, "flats_model_tb: can't write %s", out_path);
    $fdisplay(file, "# samples = %0d", samples);
    $fdisplay(file, "# fs_hz = %.6g", 1.0 / PERIOD);
    if (dc_mode)
      $fdisplay(file, "# dc_fs = %.6g", dc);
    else begin
      $fdisplay(file, "# bin = %0d", bin);
      $fdisplay(file, "# amplitude_dbfs = %.4f", amplitude_dbfs);
    end

    // CYCLES
    // from the fall of p1: p2 from 0.5 to 15.0 ns, p1 from 15.5 ns to the end
    for (int n = 0; n < warmup + samples; n++) begin
      now = n * PERIOD;
      if (dc_mode) begin
        vin = dc * FULL_SCALE;
        vin_rate = 0.0;
      end else begin
        vin = amplitude * $sin(TAU * frequency * now);
        vin_rate = amplitude * TAU * frequency * $cos(TAU * frequency * now);
      end
      p1 = 1'b0;
      #0.5 p2 = 1'b1;
      #14.5 p2 = 1'b0;
      #0.5 p1 = 1'b1;
      if (n == 1)
        rst_n = 1'b1;
      #0.1;
      if (n >= warmup)
        $fdisplay(file, "%0d", d);
      #9.4;
    end
    $fclose(file);
  endtask

  initial begin
    string out_path, replay_path;
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "flats_model_tb: no +out=FILE");
    if ($value$plusargs("replay=%s", replay_path))
      replay(replay_path, out_path);
    else if ($test$plusargs("step"))
      settle_step(out_path);
    else
      record(out_path);
    $finish;
  end

endmodule
