// Decision-level testbench of the dromu model: every forced code in the transistor levels bench's timing.
`timescale 1ns / 1ps

module levels_tb;

  localparam real CLOCK_NS = 7812.5;
  localparam int  SLOTS = 16;
  localparam real SETTLE_MARGIN_NS = 50.0;
  localparam int  READY_CLOCKS = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] ovr_code = 8'h00;
  logic [7:0] code;
  logic       valid;
  logic       ready;
  logic [8:0] trim;

  dromu_model dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .vin     (0.0),
    .ovr_en  (1'b1),
    .ovr_code(ovr_code),
    .trim_ld (1'b0),
    .trim_in (9'd0),
    .code    (code),
    .valid   (valid),
    .ready   (ready),
    .trim    (trim)
  );

  // CLOCK AND RESET
  // Falling edge n at n clock periods, reset low from 0.105 to 1.005 us, as the
  // transistor harness.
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

  initial begin
    #105 rst_n = 1'b0;
    #900 rst_n = 1'b1;
  end

  function automatic logic [7:0] character(bit positive, int segment, int step);
    return {positive, ~7'(segment * 16 + step)};
  endfunction

  task automatic wait_until(real time_ns);
    if (time_ns < $realtime) $fatal(1, "levels_tb: schedule runs backwards at %0t", $realtime);
    #(time_ns - $realtime);
  endtask

  // FORCED FRAMES
  // One frame a segment and polarity, its 16 codes stepped through the hold from
  // F8, each level read 50 ns before its slot ends. The ovr_en pin is high from
  // the start and the first code is set at 0.5 us, as on transistors.
  string  out;
  integer handle;
  integer ready_edge;
  integer frame;
  real    threshold_mv;
  real    shift_mv;

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "levels_tb: no +out=FILE");
    handle = $fopen(out, "w");
    if (handle == 0) $fatal(1, "levels_tb: cannot write %s", out);

    #500 ovr_code = character(1'b1, 0, 0);

    fork
      wait (ready === 1'b1);
      begin
        #(READY_CLOCKS * CLOCK_NS);
        $fatal(1, "levels_tb: no ready within %0d clocks", READY_CLOCKS);
      end
    join_any
    disable fork;
    ready_edge = falling;
    threshold_mv = dut.toggle_input() * 1.0e3;
    $display("levels_tb: ready at falling edge %0d, trim %0d, calibrated threshold %.4f mV",
             ready_edge, trim, threshold_mv);

    frame = 0;
    for (int segment = 0; segment < 8; segment++)
      for (int polarity = 1; polarity >= 0; polarity--) begin
        for (int step = 0; step < SLOTS; step++) begin
          if (step == 0 && frame > 0)
            wait_until((ready_edge + 16 * frame + 0.05) * CLOCK_NS);
          else if (step > 0)
            wait_until((ready_edge + 16 * frame + 9 + 7.0 * step / SLOTS) * CLOCK_NS);
          ovr_code = character(polarity, segment, step);

          wait_until((ready_edge + 16 * frame + 9 + 7.0 * (step + 1) / SLOTS) * CLOCK_NS - SETTLE_MARGIN_NS);
          if (segment == 0 && step == 0) continue;
          shift_mv = -dut.top_voltage() * 1.0e3;
          $fdisplay(handle, "%s %0d %0d %.5f", polarity ? "+" : "-", segment, step, shift_mv + threshold_mv);
        end
        frame++;
      end

    $fclose(handle);
    if (dut.conflicts != 0) $fatal(1, "levels_tb: %0d strobes found a plate driven twice", dut.conflicts);
    $finish;
  end

endmodule
