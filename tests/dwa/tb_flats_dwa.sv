// Self-checking testbench of flats_dwa against hand-worked cases and an integer reference.
`timescale 1ns/1ps

module tb_flats_dwa;

  `include "dwa_reference.svh"

  localparam real PERIOD = 25.0;
  localparam int  RANDOM_CYCLES = 4000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dwa_en = 1'b0;
  logic [6:0] t = '0;
  logic [6:0] sel;
  logic [2:0] d;
  logic       rst_sync_n;

  int failures = 0;
  int unsigned random_state = 32'd20260101;
  int checks = 0;
  int code_seen[8];
  int bubbles_seen = 0;
  int wraps_seen = 0;
  int position_seen[7];

  flats_dwa dut (.clk, .rst_n, .dwa_en, .t, .sel, .d, .rst_sync_n);

  always #(PERIOD / 2) clk = ~clk;

  // INTEGER REFERENCE
  // RST_N releases two edges late, and so does RST_SYNC_N. DWA_EN is seen two edges late, and D is the
  // count of the last code.
  int         ref_release = 0;
  logic [1:0] ref_enable = '0;
  int         ref_position = 0;
  int         ref_d = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_release  <= 0;
      ref_enable   <= '0;
      ref_position <= 0;
      ref_d        <= 0;
    end else if (ref_release < 2) begin
      ref_release <= ref_release + 1;
    end else begin
      ref_enable   <= {ref_enable[0], dwa_en};
      ref_position <= ref_enable[1] ? (ref_position + ones7(t)) % 7 : 0;
      ref_d        <= ones7(t);
      if (ref_enable[1] && ref_position + ones7(t) >= 7 && ones7(t) % 7 != 0)
        wraps_seen++;
    end

  // Own generator, so both simulators draw the same sequence
  function automatic int unsigned draw(input int unsigned range);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state % (range + 1);
  endfunction

  task automatic check(input logic [6:0] expected_sel, input int expected_d, input string where);
    logic expected_release;
    expected_release = (ref_release == 2);
    checks++;
    if (sel !== expected_sel || d !== 3'(expected_d) || rst_sync_n !== expected_release) begin
      failures++;
      if (failures <= 20)
        $display("mismatch %s at %0t: t=%b sel=%b (expected %b) d=%0d (expected %0d) rst_sync_n=%b (expected %b)",
                 where, $time, t, sel, expected_sel, d, expected_d, rst_sync_n, expected_release);
    end
  endtask

  // DIRECTED CASES
  task automatic run_directed(input string path);
    int file, fields, line_number;
    int case_rst_n, case_en, case_d;
    logic [6:0] case_t, case_sel;
    string line;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("cannot open %s", path);
      failures++;
      return;
    end
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%d %d %b %b %d", case_rst_n, case_en, case_t, case_sel, case_d);
      if (fields != 5) begin
        $display("%s:%0d: unreadable case line", path, line_number);
        failures++;
        continue;
      end
      @(posedge clk);
      #5 rst_n = case_rst_n[0]; dwa_en = case_en[0]; t = case_t;
      #10 check(case_sel, case_d, $sformatf("%s:%0d", path, line_number));
      check(rotate7(t, ref_position), ref_d, "reference on directed case");
    end
    $fclose(file);
  endtask

  // RANDOM CODES
  task automatic run_random();
    int code;
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(posedge clk);
      #5;
      if (draw(99) < 60) begin
        code = draw(7);
        t = thermometer7(code);
      end else begin
        t = 7'(draw(127));
      end
      if (t != thermometer7(ones7(t))) bubbles_seen++;
      code_seen[ones7(t)]++;
      if (draw(79) == 0) dwa_en = ~dwa_en;

      // Asynchronous reset pulse between checks
      if (draw(299) == 0) begin
        #(draw(8) + 1) rst_n = 1'b0;
        #1 check(rotate7(t, 0), 0, "async reset assert");
        @(posedge clk);
        #(draw(20) + 2) rst_n = 1'b1;
        continue;
      end

      #10;
      if (dut.pointer !== 7'(1) << ref_position) begin
        failures++;
        if (failures <= 20) $display("pointer %b, expected position %0d at %0t", dut.pointer, ref_position, $time);
      end
      position_seen[ref_position]++;
      check(rotate7(t, ref_position), ref_d, "random");
    end
  endtask

  initial begin
    string cases_path;
    if (!$value$plusargs("cases=%s", cases_path)) cases_path = "tests/cases/dwa_directed.txt";

    run_directed(cases_path);
    dwa_en = 1'b1;
    run_random();

    // COVERAGE
    for (int code = 0; code < 8; code++)
      if (code_seen[code] == 0) begin
        failures++;
        $display("code %0d never applied", code);
      end
    for (int position = 0; position < 7; position++)
      if (position_seen[position] == 0) begin
        failures++;
        $display("pointer position %0d never reached", position);
      end
    if (bubbles_seen == 0 || wraps_seen == 0) begin
      failures++;
      $display("bubbles %0d, wraps %0d: a case class is missing", bubbles_seen, wraps_seen);
    end

    $display("checks %0d, bubbles %0d, wraps %0d", checks, bubbles_seen, wraps_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
