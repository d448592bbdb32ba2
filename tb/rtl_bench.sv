// Self-checking testbench of the dromu controller around the real-number model.
`timescale 1ns / 1ps

module rtl_bench;

  localparam real CLOCK_NS = 7812.5;
  localparam real UNITS_PER_V = 8159.0 / 0.6;
  localparam real DBM0_DB = -3.17;
  localparam real OFFSET_LIMIT_V = 0.5e-3;   // the specification's calibrated offset
  localparam int  READY_EDGE = 102;
  localparam int  LOADED_READY_EDGE = 24;
  localparam int  REPORTED = 20;             // failures printed in full

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  real        vin = 0.0;
  logic       ovr_en = 1'b0;
  logic [7:0] ovr_code = 8'hFF;
  logic       trim_ld = 1'b0;
  logic [8:0] trim_in = 9'd0;
  logic [7:0] code;
  logic       valid;
  logic       ready;
  logic [8:0] trim;

  dromu_model dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .vin     (vin),
    .ovr_en  (ovr_en),
    .ovr_code(ovr_code),
    .trim_ld (trim_ld),
    .trim_in (trim_in),
    .code    (code),
    .valid   (valid),
    .ready   (ready),
    .trim    (trim)
  );

  // IDEAL CODER
  real lower_edge [0:255];
  real lower_allowance [0:255];
  real upper_edge [0:255];
  real upper_allowance [0:255];

  `include "g711_table.svh"

  initial load_g711_table();

  // How far an input lies outside the interval of a character, in allowances of the edge it crossed.
  function automatic real miss(real units, logic [7:0] character);
    if (units < lower_edge[character]) return (lower_edge[character] - units) / lower_allowance[character];
    if (units > upper_edge[character]) return (upper_edge[character] - units) / -upper_allowance[character];
    return 0.0;
  endfunction

  integer failures = 0;
  integer checked = 0;
  integer levels = 0;   // forced codes whose level was checked

  task automatic fail(string what);
    failures++;
    if (failures <= REPORTED) $display("FAIL at %0.3f us: %s", $realtime / 1.0e3, what);
  endtask

  // CLOCK
  // Rising edges at odd half periods and falling edge n at n periods, as the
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

  // INPUT
  // The model reads its input at the strobes and at the opening alone, so the
  // input is set 1 ns before each rising edge and before each possible opening.
  bit  sine_on = 1'b0;
  real amplitude = 0.0;
  real freq_hz = 810.0;
  real dc_input = 0.0;

  function automatic real input_at(real time_ns);
    if (sine_on) return amplitude * $sin(6.283185307179586 * freq_hz * time_ns * 1.0e-9);
    return dc_input;
  endfunction

  initial begin
    real edge_ns;
    for (int n = 1; ; n++) begin
      edge_ns = (n - 0.5) * CLOCK_NS;
      #(edge_ns - 1.0 - $realtime);
      vin = input_at(edge_ns);
      #(dut.open_delay_ns);
      vin = input_at(edge_ns + dut.open_delay_ns);
    end
  end

  // RESET AND READY
  integer released = 0;     // falling edge count at the last release
  integer expected_ready = READY_EDGE;
  integer last_valid = -1;

  task automatic reset_pulse(real width_ns);
    rst_n = 1'b0;
    #(width_ns);
    rst_n = 1'b1;
    released = falling;
    last_valid = -1;
  endtask

  task automatic wait_ready(string what);
    fork
      wait (ready === 1'b1);
      #((expected_ready + 4) * CLOCK_NS);
    join_any
    disable fork;
    if (ready !== 1'b1) begin
      fail($sformatf("%s: no ready within %0d clocks of the release", what, expected_ready + 4));
      return;
    end
    if (falling - released != expected_ready)
      fail($sformatf("%s: ready at falling edge %0d after the release, not %0d", what, falling - released, expected_ready));
    if (dut.half_lsb !== 1'b1)
      fail($sformatf("%s: half-LSB cell out at ready", what));
    if (dut.toggle_input() > OFFSET_LIMIT_V || dut.toggle_input() < -OFFSET_LIMIT_V)
      fail($sformatf("%s: offset %.3f mV after calibration", what, dut.toggle_input() * 1.0e3));
    $display("%s: trim %0d, offset %.3f mV at ready", what, trim, dut.toggle_input() * 1.0e3);
  endtask

  // CODE CHECKS
  // Each frame's code is held against the ideal coder at the input that the
  // model held. A forced frame is held against its own code and its level.
  localparam int NORMAL = 0, FORCED = 1;
  integer mode = NORMAL;
  integer skip = 0;
  integer frames = 0;
  real    dc_values [0:1023];
  integer dc_count = 0;
  integer dc_next = 0;
  logic [7:0] forced_now = 8'hFF;   // code in the array during this frame
  logic [7:0] forced_out = 8'hFF;   // code due out at this frame's valid

  always @(posedge clk) begin : check
    real        units;
    real        shift;
    real        expected;
    logic [6:0] magnitude;

    if (ready === 1'b1 && valid === 1'b1) begin
      if (last_valid >= 0 && falling - last_valid != 16)
        fail($sformatf("valid %0d clocks after the last one", falling - last_valid));
      last_valid = falling;
      frames++;

      if (skip > 0)
        skip--;
      else if (mode == NORMAL) begin
        units = dut.held_input * UNITS_PER_V;
        checked++;
        if (miss(units, code) > 1.0)
          fail($sformatf("input %.2f units coded %h, %.2f allowances outside", units, code, miss(units, code)));
      end else if (code !== forced_out)
        fail($sformatf("forced code %h came out as %h", forced_out, code));

      if (dc_next < dc_count) begin
        dc_input = dc_values[dc_next];
        dc_next++;
      end
    end

    // the last magnitude strobe of a forced frame, with the trial steady since F14
    if (ready === 1'b1 && mode == FORCED && skip == 0 && last_valid >= 0 && falling - last_valid == 15) begin
      magnitude = ~forced_now[6:0];
      shift = (dut.toggle_input() - dut.top_voltage()) * UNITS_PER_V;
      if (magnitude != 0) begin
        levels++;
        expected = forced_now[7] ? lower_edge[forced_now] : upper_edge[forced_now];
        if ((shift - expected) / lower_allowance[{1'b1, forced_now[6:0]}] > 1.0
            || (shift - expected) / lower_allowance[{1'b1, forced_now[6:0]}] < -1.0)
          fail($sformatf("forced code %h puts its level at %.2f units, not %.2f", forced_now, shift, expected));
      end
    end
  end

  task automatic frames_of(int count);
    int target = frames + count;
    wait (frames >= target);
  endtask

  task automatic sine(real level_dbm0, real frequency, int count);
    amplitude = 0.6 * 10.0 ** ((DBM0_DB + level_dbm0) / 20.0);
    freq_hz = frequency;
    sine_on = 1'b1;
    frames_of(count);
    sine_on = 1'b0;
  endtask

  // One frame for each input in the list, set at each code out.
  task automatic dc_sweep();
    dc_next = 0;
    wait (dc_next == dc_count);
    frames_of(2);
  endtask

  task automatic add(real units);
    dc_values[dc_count] = units / UNITS_PER_V;
    dc_count++;
  endtask

  // SEQUENCE
  real    boundary;
  real    allowance;
  integer loaded_trim;

  initial begin
    wait (dut.p.loaded);

    // power-up reset, calibration at the nominal offset
    #105 rst_n = 1'b0;
    #900 rst_n = 1'b1;
    released = falling;
    wait_ready("calibration at power-up");

    // midpoint of every character, and each decision level from both sides
    for (int character = 0; character < 256; character++) begin
      if (character == 8'h00) add(-8031.0);
      else if (character == 8'h80) add(8031.0);
      else add((lower_edge[character] + upper_edge[character]) / 2.0);
    end
    for (int character = 0; character < 256; character++) begin
      if (character[6:0] == 7'h7F) continue;
      boundary = character[7] ? lower_edge[character] : upper_edge[character];
      allowance = character[7] ? lower_allowance[character] : upper_allowance[character];
      add(boundary - 0.6 * allowance);
      add(boundary + 0.6 * allowance);
    end
    add(0.0);
    dc_sweep();

    sine(3.0, 810.0, 300);
    sine(-40.0, 810.0, 200);

    // a reset in the hold of a frame, then calibration against a large offset each way
    dut.p.offset = 4.1e-3;
    wait (last_valid >= 0 && falling - last_valid == 10);
    #(CLOCK_NS * 0.3) reset_pulse(1000.0);
    wait_ready("calibration after a reset in a frame's hold, offset +4.1 mV");
    sine(0.0, 810.0, 200);

    dut.p.offset = -5.3e-3;
    wait (last_valid >= 0 && falling - last_valid == 5);
    #(CLOCK_NS * 0.6) reset_pulse(1000.0);
    wait_ready("calibration after a reset in tracking, offset -5.3 mV");
    sine(-20.0, 1020.0, 200);

    // every forced code, input at AGND, each set at the valid that opens its frame
    dc_input = 0.0;
    @(posedge valid);
    mode = FORCED;
    skip = 1;
    ovr_en = 1'b1;
    for (int character = 0; character < 256; character++) begin
      if (character > 0) @(posedge valid);
      forced_out = forced_now;
      forced_now = character;
      ovr_code = character;
    end
    @(posedge valid);
    forced_out = forced_now;
    ovr_en = 1'b0;
    @(negedge clk);
    mode = NORMAL;
    skip = 1;

    // loaded trim: no calibration, ready at 24 clocks
    loaded_trim = 360;
    dut.p.offset = -(dut.p.trim_step * (loaded_trim - 256) + dut.p.half_lsb);
    trim_ld = 1'b1;
    trim_in = loaded_trim;
    expected_ready = LOADED_READY_EDGE;
    #(CLOCK_NS * 3.3) reset_pulse(1000.0);
    wait_ready("trim 360 loaded");
    if (trim !== 9'(loaded_trim)) fail($sformatf("loaded trim %0d reads back as %0d", loaded_trim, trim));
    sine(-10.0, 810.0, 200);

    if (dut.conflicts != 0) fail($sformatf("%0d strobes found a plate, the tap bus or the legs driven twice", dut.conflicts));
    $display("forced levels checked: %0d", levels);
    $display("failures = %0d", failures);
    $display("checked_codes = %0d", checked);
    $finish;
  end

endmodule
