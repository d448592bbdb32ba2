// Controller with one input vector and two 32-bit output words, as d_cosim and vlnggen want it.
module dromu_cosim (
  input  [18:0] in_vec,
  output [29:0] out_hi,
  output [31:0] out_lo
);

  // vlnggen's shim shifts a 32-bit int, so no port may be wider than 32 bits
  wire [61:0] out_vec;

  assign out_hi = out_vec[61:32];
  assign out_lo = out_vec[31:0];

  dromu_ctrl ctrl (
    .rst_n    (in_vec[18]),
    .clk      (in_vec[17]),
    .cmp      (in_vec[16]),
    .ovr_en   (in_vec[15]),
    .ovr_code (in_vec[14:7]),
    .trim_ld  (in_vec[6]),
    .trim_in  (in_vec[5:0]),
    .code     (out_vec[61:54]),
    .valid    (out_vec[53]),
    .ready    (out_vec[52]),
    .trim     (out_vec[51:46]),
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
