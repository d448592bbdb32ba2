// Sine testbench of the dromu model: reset, calibration, then one line a frame.
`timescale 1ns / 1ps

module tone_tb;

  localparam real CLOCK_NS = 7812.5;
  localparam real FULL_SCALE_V = 0.6;
  localparam real MAX_UNITS = 8159.0;
  localparam real DBM0_DB = -3.17;     // dBm0 against the maximum coding level
  localparam int  READY_CLOCKS = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  real        vin = 0.0;
  logic [7:0] code;
  logic       valid;
  logic       ready;
  logic [8:0] trim;

  dromu_model dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .vin     (vin),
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
  real    level_dbm0;
  real    freq_hz;
  real    amplitude;
  integer frames;
  integer seed;
  string  out;
  integer handle;

  initial begin
    if (!$value$plusargs("level_dbm0=%f", level_dbm0)) $fatal(1, "tone_tb: no +level_dbm0=L");
    if (!$value$plusargs("freq_hz=%f", freq_hz)) $fatal(1, "tone_tb: no +freq_hz=F");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "tone_tb: no +frames=N");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "tone_tb: no +seed=S");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tone_tb: no +out=FILE");
    if (frames < 1 || freq_hz <= 0.0) $fatal(1, "tone_tb: frames and freq_hz must be positive");
    amplitude = FULL_SCALE_V * 10.0 ** ((DBM0_DB + level_dbm0) / 20.0);
    handle = $fopen(out, "w");
    if (handle == 0) $fatal(1, "tone_tb: cannot write %s", out);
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

  // INPUT
  // The model reads its input at the strobes and at the opening alone, so the
  // input is set 1 ns before each rising edge and before each possible opening
  // to its value at that instant.
  function automatic real sine(real time_ns);
    return amplitude * $sin(6.283185307179586 * freq_hz * time_ns * 1.0e-9);
  endfunction

  initial begin
    real edge_ns;
    for (int n = 1; ; n++) begin
      edge_ns = (n - 0.5) * CLOCK_NS;
      #(edge_ns - 1.0 - $realtime);
      vin = sine(edge_ns);
      #(dut.open_delay_ns);
      vin = sine(edge_ns + dut.open_delay_ns);
    end
  end

  // FRAMES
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
      $fatal(1, "tone_tb: no ready within %0d clocks", READY_CLOCKS);
    if (ready && valid) begin
      $fdisplay(handle, "%.2f %s", dut.held_input * MAX_UNITS / FULL_SCALE_V, hex_upper(code));
      written++;
      if (written == frames) begin
        $fclose(handle);
        $finish;
      end
    end
  end

endmodule
