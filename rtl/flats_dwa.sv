// Data-weighted averaging of the 7-unit DAC by rotation of the quantizer's thermometer code.
module flats_dwa (
  input  logic       clk,      // rising edge of p1
  input  logic       rst_n,
  input  logic       dwa_en,
  input  logic [6:0] t,        // thermometer code, bubbles allowed
  output logic [6:0] sel,
  output logic [2:0] d,
  output logic       rst_sync_n  // releases the integrators with the logic
);

  localparam logic [6:0] POSITION_0 = 7'b0000001;

  logic [1:0] reset_sync;
  logic       reset_local_n;
  logic [1:0] enable_sync;
  logic       enable;
  logic [6:0] pointer;        // one-hot
  logic [6:0] pointer_next;
  logic [6:0] pointer_rotated;
  logic       pointer_valid;
  logic [2:0] count;
  logic [2:0] shift;

  // RESET SYNCHRONISER
  // Asserts at once and releases two edges later, so no flop sees RST_N rise inside its skew.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_local_n = reset_sync[1];
  assign rst_sync_n    = reset_sync[1];

  // DWA_EN SYNCHRONISER
  always_ff @(posedge clk or negedge reset_local_n)
    if (!reset_local_n)
      enable_sync <= 2'b00;
    else
      enable_sync <= {enable_sync[0], dwa_en};

  assign enable = enable_sync[1];

  // DAC PATH
  // One AND-OR level from t to sel. The pointer repair stays in the next-pointer logic to keep it so.
  always_comb
    for (int i = 0; i < 7; i++) begin
      sel[i] = 1'b0;
      for (int j = 0; j < 7; j++)
        sel[i] = sel[i] | (pointer[j] & t[(i - j + 7) % 7]);
    end

  // COUNT OF ONES
  always_comb begin
    count = 3'd0;
    for (int k = 0; k < 7; k++)
      count = count + {2'b00, t[k]};
  end

  // NEXT POINTER
  // A pointer that is not exactly one-hot is replaced by position 0, so an all-zero or
  // two-hot state left by a disturbed edge lasts one cycle and no longer.
  assign pointer_valid = (pointer != 7'd0) && ((pointer & (pointer - 7'd1)) == 7'd0);
  assign shift         = (count == 3'd7) ? 3'd0 : count;

  always_comb begin
    pointer_rotated = pointer;
    for (int k = 1; k < 7; k++)
      if (shift == 3'(k))
        pointer_rotated = (pointer << k) | (pointer >> (7 - k));
  end

  assign pointer_next = (enable && pointer_valid) ? pointer_rotated : POSITION_0;

  // REGISTERS
  always_ff @(posedge clk or negedge reset_local_n)
    if (!reset_local_n) begin
      pointer <= POSITION_0;
      d       <= 3'd0;
    end else begin
      pointer <= pointer_next;
      d       <= count;
    end

endmodule
