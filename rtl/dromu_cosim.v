// Controller with one input vector and three output words, as d_cosim and vlnggen want it.
module dromu_cosim (
  input  [21:0] in_vec,
  output [21:0] out_a,
  output [21:0] out_b,
  output [20:0] out_c
);

  // vlnggen's shim shifts a 32-bit int, so every port stays below 32 bits; the
  // words are named in the order in which it concatenates them
  wire [64:0] out_vec;

  assign out_a = out_vec[64:43];
  assign out_b = out_vec[42:21];
  assign out_c = out_vec[20:0];

  dromu_ctrl ctrl (
    .rst_n    (in_vec[21]),
    .clk      (in_vec[20]),
    .cmp      (in_vec[19]),
    .ovr_en   (in_vec[18]),
    .ovr_code (in_vec[17:10]),
    .trim_ld  (in_vec[9]),
    .trim_in  (in_vec[8:0]),
    .code     (out_vec[64:57]),
    .valid    (out_vec[56]),
    .ready    (out_vec[55]),
    .trim     (out_vec[54:46]),
    .half_lsb (out_vec[45]),
    .trk_vin  (out_vec[44]),
    .trk_agnd (out_vec[43]),
    .arm      (out_vec[42]),
    .sel_vref (out_vec[41:33]),
    .sel_vss_n(out_vec[32:24]),
    .sel_tap  (out_vec[23:15]),
    .tap_sel_n(out_vec[14:0])
  );

endmodule
