// Self-checking testbench of flats_dwa inside the real-number loop, driven by the model's own codes.
`timescale 1ns/1ps

module tb_flats_dwa_model;

  `include "dwa_reference.svh"

  import flats_model_pkg::*;

  localparam int  CYCLES = 20000;
  localparam int  WINDOW = 48;             // longest window of the use-count check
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

  int failures = 0;
  int checks = 0;
  int code_seen[8];
  int wraps_seen = 0;
  int position = 0;                        // reference pointer
  int release_edges = 0;
  logic [1:0] enable_seen = '0;
  logic [6:0] history[WINDOW];

  flats_model model (.p1, .p2, .rst_n, .dwa_en, .vin, .vin_rate, .t, .sel, .d, .x1, .x2, .y);

  task automatic fail(string what);
    failures++;
    if (failures <= 20)
      $display("FAIL cycle at %0t: %s (t=%b sel=%b d=%0d position %0d)", $time, what, t, sel, d, position);
  endtask

  // REFERENCE POINTER
  // RST_N releases two edges late and DWA_EN is seen two edges late, then the pointer moves on by
  // the count of each code, modulo 7.
  always @(posedge p1 or negedge rst_n)
    if (!rst_n) begin
      release_edges <= 0;
      enable_seen <= '0;
      position <= 0;
    end else if (release_edges < 2) begin
      release_edges <= release_edges + 1;
    end else begin
      enable_seen <= {enable_seen[0], dwa_en};
      position <= enable_seen[1] ? (position + ones7(t)) % 7 : 0;
      if (enable_seen[1] && position + ones7(t) >= 7 && ones7(t) % 7 != 0)
        wraps_seen++;
    end

  // USE COUNTS
  // Every window of consecutive cycles uses each unit within one of every other.
  task automatic check_windows(int filled);
    int uses[7];
    int low, high;
    for (int k = 0; k < 7; k++)
      uses[k] = 0;
    for (int length = 1; length <= filled; length++) begin
      for (int k = 0; k < 7; k++)
        uses[k] += int'(history[length - 1][k]);
      low = uses[0];
      high = uses[0];
      for (int k = 1; k < 7; k++) begin
        low = (uses[k] < low) ? uses[k] : low;
        high = (uses[k] > high) ? uses[k] : high;
      end
      checks++;
      if (high - low > 1) begin
        fail($sformatf("unit uses differ by %0d over the last %0d cycles", high - low, length));
        return;
      end
    end
  endtask

  // STIMULUS AND CHECKS
  // A tone whose amplitude rises from -40 to +1 dBFS over the run, so every code and the overload
  // of the loop come up, with its own thermal noise.
  initial begin
    real amplitude, frequency, now;
    int  count, filled;
    frequency = 271.0 / (32768.0 * PERIOD);
    filled = 0;
    for (int n = 0; n < CYCLES; n++) begin
      now = n * PERIOD;
      amplitude = FULL_SCALE * $pow(10.0, (-40.0 + 41.0 * n / CYCLES) / 20.0);
      vin = amplitude * $sin(TAU * frequency * now);
      vin_rate = amplitude * TAU * frequency * $cos(TAU * frequency * now);

      p1 = 1'b0;
      #0.5 p2 = 1'b1;
      #3.0;

      // at p2d the selection is the code rotated to the pointer, with as many units as the code
      count = ones7(t);
      if (n >= 8) begin
        checks++;
        if (sel !== rotate7(t, position))
          fail($sformatf("sel is not t rotated by %0d", position));
        if (ones7(sel) != count)
          fail("sel does not hold as many units as t");
        code_seen[count]++;
        for (int k = WINDOW - 1; k > 0; k--)
          history[k] = history[k - 1];
        history[0] = sel;
        filled = (filled < WINDOW) ? filled + 1 : WINDOW;
        check_windows(filled);
      end

      #11.5 p2 = 1'b0;
      #0.5 p1 = 1'b1;
      if (n == 1)
        rst_n = 1'b1;
      #0.1;

      // after the edge D is the count of the code
      if (n >= 4) begin
        checks++;
        if (d !== 3'(count))
          fail($sformatf("d is %0d after a code of %0d ones", d, count));
      end
      #9.4;
    end

    // COVERAGE
    for (int code = 0; code < 8; code++)
      if (code_seen[code] == 0)
        fail($sformatf("code %0d never came up", code));
    if (wraps_seen == 0)
      fail("the pointer never wrapped");

    $display("cycles %0d, checks %0d, wraps %0d", CYCLES, checks, wraps_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
