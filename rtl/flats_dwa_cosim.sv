// Single-vector ports of flats_dwa for ngspice's d_cosim, whose Verilator build reorders ports.
module flats_dwa_cosim (
  input  logic [9:0]  din,     // {dwa_en, rst_n, clk, t[6:0]}
  output logic [10:0] dout     // {rst_sync_n, d[2:0], sel[6:0]}
);

  // BIT MAP
  // din[9] dwa_en, din[8] rst_n, din[7] clk, din[6:0] t[6:0]
  // dout[10] rst_sync_n, dout[9:7] d[2:0], dout[6:0] sel[6:0]
  // The first node of a d_cosim port list is the vector's most significant bit.
  flats_dwa dwa (
    .clk        (din[7]),
    .rst_n      (din[8]),
    .dwa_en     (din[9]),
    .t          (din[6:0]),
    .sel        (dout[6:0]),
    .d          (dout[9:7]),
    .rst_sync_n (dout[10])
  );

endmodule
