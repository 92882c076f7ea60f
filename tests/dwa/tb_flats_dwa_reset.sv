// Reset testbench of flats_dwa for Icarus: every output bit must be 0 or 1 once RST_N has been asserted.
`timescale 1ns/1ps

module tb_flats_dwa_reset;

  `include "dwa_reference.svh"

  localparam real PERIOD = 25.0;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       rst_n = 1'bx;
  logic       dwa_en = 1'bx;
  logic [6:0] t = 'x;
  logic [6:0] sel;
  logic [2:0] d;
  logic       rst_sync_n;

  int unknown_outputs = 0;
  int samples = 0;

  flats_dwa dut (.clk, .rst_n, .dwa_en, .t, .sel, .d, .rst_sync_n);

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  task automatic sample(input string where);
    samples++;
    // Icarus 13 returns 1 from $isunknown of a concatenation, so the XOR reduction is used
    if ((^{sel, d, rst_sync_n}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("unknown output %s at %0t: sel=%b d=%b rst_sync_n=%b", where, $time, sel, d, rst_sync_n);
    end
  endtask

  initial begin
    // Power-up: flops and inputs unknown, no clock
    #3 t = 7'b0000111;
    #2 rst_n = 1'b0;

    // Asynchronous assertion, before any clock edge
    #1 sample("reset without clock");
    dwa_en = 1'b1;
    #1 sample("reset without clock, DWA_EN known");

    // Clock starts while reset is held
    clock_running = 1'b1;
    repeat (3) begin
      @(negedge clk) sample("reset with clock");
    end

    // Release and run
    #3 rst_n = 1'b1;
    for (int cycle = 0; cycle < 40; cycle++) begin
      @(posedge clk);
      #5 t = thermometer7((cycle * 5) % 8);
      #10 sample("after release");
    end

    // Second reset mid-run, released at a falling edge
    #2 rst_n = 1'b0;
    #1 sample("reset mid-run");
    @(negedge clk) rst_n = 1'b1;
    repeat (10) begin
      @(posedge clk);
      #5 t = 7'b0011011;
      #10 sample("after second release");
    end

    $display("samples %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
