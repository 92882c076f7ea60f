// Runs the FLATS model on a coherent tone or a DC input and writes its output codes.
`timescale 1ns/1ps

module flats_model_tb;

  import flats_model_pkg::*;

  localparam real TAU = 6.28318530717959;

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

  initial begin
    string out_path;
    int    samples, warmup, bin, file, dwa;
    bit    dc_mode;
    real   amplitude_dbfs, amplitude, dc, frequency, now;

    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "flats_model_tb: no +out=FILE");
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
    $finish;
  end

endmodule
