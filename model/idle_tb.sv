// Idle-channel testbench of the dromu model: reset, calibration, then one line a frame at zero input.
`timescale 1ns / 1ps

module idle_tb;

  localparam real CLOCK_NS = 7812.5;
  localparam real FULL_SCALE_V = 0.6;
  localparam real MAX_UNITS = 8159.0;
  localparam int  READY_CLOCKS = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] code;
  logic       valid;
  logic       ready;
  logic [8:0] trim;

  dromu_model dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .vin     (0.0),
    .ovr_en  (1'b0),
    .ovr_code(8'h00),
    .trim_ld (1'b0),
    .trim_in (9'd0),
    .code    (code),
    .valid   (valid),
    .ready   (ready),
    .trim    (trim)
  );

  // RUN SETTINGS
  // The shift goes on the raw offset before the calibration, which then trims
  // it as it would a part's.
  real    offset_shift;
  integer frames;
  integer seed;
  string  out;
  integer handle;

  initial begin
    if (!$value$plusargs("offset_shift=%f", offset_shift)) $fatal(1, "idle_tb: no +offset_shift=V");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "idle_tb: no +frames=N");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "idle_tb: no +seed=S");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "idle_tb: no +out=FILE");
    if (frames < 1) $fatal(1, "idle_tb: frames must be positive");
    handle = $fopen(out, "w");
    if (handle == 0) $fatal(1, "idle_tb: cannot write %s", out);
    wait (dut.p.loaded);
    dut.p.offset = dut.p.offset + offset_shift;
  end

  // CLOCK AND RESET
  // As the transistor harness: rising edges at odd half periods, reset low from
  // 0.105 to 1.005 us.
  initial begin
    #(CLOCK_NS / 2.0);
    forever begin
      clk = 1'b1;
      #(CLOCK_NS / 2.0);
      clk = 1'b0;
      #(CLOCK_NS / 2.0);
    end
  end

  initial begin
    #105 rst_n = 1'b0;
    #900 rst_n = 1'b1;
  end

  // FRAMES
  // The held residue is the calibrated toggle input less the pedestal, where
  // the decisions on a held zero input fall without noise.
  function automatic string hex_upper(logic [7:0] value);
    string digits = "0123456789ABCDEF";
    string text = "  ";
    text[0] = digits[value[7:4]];
    text[1] = digits[value[3:0]];
    return text;
  endfunction

  integer written = 0;
  integer clocks = 0;

  always @(posedge clk) begin
    clocks++;
    if (!ready && clocks > READY_CLOCKS)
      $fatal(1, "idle_tb: no ready within %0d clocks", READY_CLOCKS);
    if (ready && valid) begin
      if (written == 0)
        $display("idle_tb: trim %0d, held residue %.5f mV", trim, (dut.toggle_input() - dut.p.pedestal) * 1.0e3);
      $fdisplay(handle, "%.2f %s", dut.held_input * MAX_UNITS / FULL_SCALE_V, hex_upper(code));
      written++;
      if (written == frames) begin
        $fclose(handle);
        if (dut.conflicts != 0) $fatal(1, "idle_tb: %0d strobes found a plate driven twice", dut.conflicts);
        $finish;
      end
    end
  end

endmodule
