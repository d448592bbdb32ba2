// Bench-side search for the input where the coder's sign bit toggles, one step a frame.
module toggle_search (
  input  [1:0] in_vec,   // {valid, code7}
  output [9:0] out_vec   // offset of the input in steps, two's complement
);

  wire valid = in_vec[1];
  wire code7 = in_vec[0];

  reg signed [9:0] offset;
  reg        [9:0] step;

  initial begin
    offset = 10'sd0;
    step   = 10'd128;
  end

  // code7 high is a positive code, so the toggle lies below the input
  always @(negedge valid) begin
    if (step != 10'd0) begin
      offset <= code7 ? offset - $signed(step) : offset + $signed(step);
      step   <= step >> 1;
    end
  end

  assign out_vec = offset;

endmodule
