// Testbench of flats_dwa from invalid pointer states and with RST_N and DWA_EN moving at the clock edge.
`timescale 1ns/1ps

module tb_flats_dwa_recovery;

  `include "dwa_reference.svh"

  localparam real PERIOD = 25.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dwa_en = 1'b1;
  logic [6:0] t = 7'b0000111;
  logic [6:0] sel;
  logic [2:0] d;
  logic       rst_sync_n;

  int failures = 0;
  int invalid_states = 0;

  flats_dwa dut (.clk, .rst_n, .dwa_en, .t, .sel, .d, .rst_sync_n);

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("%0t: %s", $time, message);
  endtask

  function automatic int position_of(input logic [6:0] pointer);
    for (int k = 0; k < 7; k++)
      if (pointer == 7'(1) << k) return k;
    return -1;
  endfunction

  // Pointer one-hot and DAC level right, checked 15 ns after each edge
  task automatic check_cycle(input string where);
    if (position_of(dut.pointer) < 0)
      fail($sformatf("%s: pointer %b is not one-hot", where, dut.pointer));
    if (ones7(sel) != ones7(t))
      fail($sformatf("%s: t=%b gives sel=%b", where, t, sel));
  endtask

  task automatic start_running();
    rst_n = 1'b0;
    dwa_en = 1'b1;
    #7 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #5;
  endtask

  // INVALID POINTER STATES
  // Every pattern that is not one-hot is deposited mid-cycle, with DWA_EN high and low.
  task automatic run_invalid_states();
    logic [6:0] pattern;
    for (int enable = 1; enable >= 0; enable--) begin
      start_running();
      dwa_en = enable[0];
      repeat (3) @(posedge clk);
      for (int value = 0; value < 128; value++) begin
        pattern = 7'(value);
        if (position_of(pattern) >= 0) continue;
        invalid_states++;
        #5 t = thermometer7(3);
        dut.pointer = pattern;
        #1 if (pattern == 7'd0 && sel != 7'd0)
          fail("all-zero pointer did not reach sel");
        if (ones7(pattern) == 2 && ones7(sel) != 6 && ones7(sel) != 4 && ones7(sel) != 5)
          fail($sformatf("two-hot pointer %b gave sel=%b", pattern, sel));
        @(posedge clk);
        #5 t = thermometer7(value % 8);
        #10;
        if (dut.pointer !== 7'b0000001)
          fail($sformatf("pointer %b after invalid %b, expected position 0", dut.pointer, pattern));
        if (sel !== t)
          fail($sformatf("sel=%b after recovery from %b, expected %b", sel, pattern, t));
        @(posedge clk);
        #5 t = 7'b0000001;
        #10 check_cycle($sformatf("second cycle after invalid %b", pattern));
        if (enable == 1 && dut.pointer !== rotate7(7'b0000001, (value % 8) % 7))
          fail($sformatf("pointer %b did not move by %0d after recovery", dut.pointer, value % 8));
        if (enable == 0 && dut.pointer !== 7'b0000001)
          fail("pointer left position 0 with DWA_EN low");
        @(posedge clk);
      end
    end
  endtask

  // RST_N RELEASE AT THE EDGE
  // Release lands in the same time step as the rising edge, before and after it.
  task automatic run_reset_at_edge(input bit after_edge);
    int moved_at, released_at;
    rst_n = 1'b0;
    dwa_en = 1'b1;
    t = 7'b0000011;
    @(negedge clk);
    if (after_edge) begin
      @(posedge clk);
      rst_n <= 1'b1;
    end else begin
      #(PERIOD / 2) rst_n = 1'b1;
    end
    moved_at = -1;
    released_at = -1;
    for (int edge_count = 1; edge_count <= 8; edge_count++) begin
      @(posedge clk);
      #15 check_cycle($sformatf("reset released at edge (%0d), edge %0d", after_edge, edge_count));
      if (moved_at < 0 && dut.pointer !== 7'b0000001) moved_at = edge_count;
      if (released_at < 0 && rst_sync_n === 1'b1) released_at = edge_count;
      if (released_at > 0 && rst_sync_n !== 1'b1) fail("RST_SYNC_N fell again after its release");
    end
    // Two edges of reset synchroniser and two of DWA_EN, one edge either way for the race
    if (moved_at < 4 || moved_at > 6)
      fail($sformatf("pointer first moved at edge %0d after an edge-aligned release", moved_at));
    // The integrators start with the logic, so RST_SYNC_N rises with the pointer's own release
    if (released_at < 0 || moved_at - released_at != 3)
      fail($sformatf("RST_SYNC_N rose at edge %0d, the pointer first moved at edge %0d", released_at, moved_at));
  endtask

  // DWA_EN AT THE EDGE
  task automatic run_enable_at_edge();
    int held_at, moved_at;
    start_running();
    t = 7'b0000101;
    for (int trial = 0; trial < 6; trial++) begin
      @(negedge clk);
      #(PERIOD / 2) dwa_en = 1'b0;
      held_at = -1;
      for (int edge_count = 1; edge_count <= 6; edge_count++) begin
        @(posedge clk);
        #15 check_cycle("DWA_EN fell at the edge");
        if (held_at < 0 && dut.pointer === 7'b0000001 && edge_count > 1) held_at = edge_count;
        if (held_at > 0 && dut.pointer !== 7'b0000001) fail("pointer moved with DWA_EN low");
      end
      if (held_at < 0) fail("pointer never held at position 0 after DWA_EN fell");

      @(posedge clk);
      dwa_en <= 1'b1;
      moved_at = -1;
      for (int edge_count = 1; edge_count <= 6; edge_count++) begin
        @(posedge clk);
        #15 check_cycle("DWA_EN rose at the edge");
        if (moved_at < 0 && dut.pointer !== 7'b0000001) moved_at = edge_count;
      end
      if (moved_at < 2 || moved_at > 4)
        fail($sformatf("pointer first moved at edge %0d after DWA_EN rose", moved_at));
    end
  endtask

  initial begin
    run_invalid_states();
    run_reset_at_edge(1'b0);
    run_reset_at_edge(1'b1);
    run_enable_at_edge();
    $display("invalid pointer states %0d", invalid_states);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
