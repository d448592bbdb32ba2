// Reset test of the dromu controller: no output may be unknown once reset has been asserted.
`timescale 1ns / 1ps

module reset_x;

  localparam real CLOCK_NS = 7812.5;
  localparam int  READY_EDGE = 102;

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
    .ovr_code(8'hFF),
    .trim_ld (1'b0),
    .trim_in (9'd0),
    .code    (code),
    .valid   (valid),
    .ready   (ready),
    .trim    (trim)
  );

  // CLOCK AND INPUT
  integer falling = 0;

  initial begin
    #(CLOCK_NS / 2.0);
    forever begin
      clk = 1'b1;
      #(CLOCK_NS / 2.0);
      clk = 1'b0;
      falling++;
      #(CLOCK_NS / 2.0);
    end
  end

  // 810 Hz at 0.3 V, updated between the edges
  initial begin
    #(CLOCK_NS / 16.0);
    forever begin
      vin = 0.3 * $sin(6.283185307179586 * 810.0 * $realtime * 1.0e-9);
      #(CLOCK_NS / 8.0);
    end
  end

  // OUTPUT CHECK
  // Every output bit of the controller, as the model's array and switch see them.
  localparam int WIDTH = 65;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  bit               armed = 1'b0;

  assign outputs = {code, valid, ready, trim, dut.half_lsb, dut.trk_vin, dut.trk_agnd, dut.arm,
                    dut.sel_vref, dut.sel_vss_n, dut.sel_tap, dut.tap_sel_n};

  task automatic check();
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  always @(clk)
    if (armed) #2 check();

  integer released = 0;

  task automatic assert_reset(real width_ns);
    rst_n = 1'b0;
    armed = 1'b1;
    #1 check();
    #(width_ns - 1.0);
    rst_n = 1'b1;
    released = falling;
    #1 check();
  endtask

  task automatic wait_ready(string what);
    fork
      wait (ready === 1'b1);
      #((READY_EDGE + 4) * CLOCK_NS);
    join_any
    disable fork;
    if (ready !== 1'b1) $fatal(1, "reset_x: no ready after the reset %s", what);
    $display("reset %s: ready %0d clocks after the release", what, falling - released);
  endtask

  function automatic string name(int bit_index);
    if (bit_index >= 57) return $sformatf("code[%0d]", bit_index - 57);
    if (bit_index == 56) return "valid";
    if (bit_index == 55) return "ready";
    if (bit_index >= 46) return $sformatf("trim[%0d]", bit_index - 46);
    if (bit_index == 45) return "half_lsb";
    if (bit_index == 44) return "trk_vin";
    if (bit_index == 43) return "trk_agnd";
    if (bit_index == 42) return "arm";
    if (bit_index >= 33) return $sformatf("sel_vref[%0d]", bit_index - 33);
    if (bit_index >= 24) return $sformatf("sel_vss_n[%0d]", bit_index - 24);
    if (bit_index >= 15) return $sformatf("sel_tap[%0d]", bit_index - 15);
    return $sformatf("tap_sel_n[%0d]", bit_index + 1);
  endfunction

  // SEQUENCE
  initial begin
    wait (dut.p.loaded);

    // power-up, as the transistor benches
    #105 assert_reset(900.0);
    wait_ready("at power-up");
    repeat (3) @(posedge valid);

    // a reset that starts a calibration, and another 40 clocks into it
    #(CLOCK_NS * 0.4) assert_reset(2000.0);
    wait (falling - released == 40);
    #(CLOCK_NS * 0.4) assert_reset(2000.0);
    wait_ready("in a calibration");
    repeat (3) @(posedge valid);

    // and in the hold of a frame, eleven clocks after its code
    wait (falling - released > READY_EDGE + 20);
    @(posedge valid);
    repeat (11) @(negedge clk);
    #(CLOCK_NS * 0.3) assert_reset(1500.0);
    wait_ready("in a frame");
    repeat (3) @(posedge valid);

    for (int i = 0; i < WIDTH; i++)
      if (unknown[i]) $display("unknown after reset: %s", name(i));
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
