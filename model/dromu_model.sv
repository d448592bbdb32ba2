// Real-number model of the dromu coder's analog part around its own controller.
`timescale 1ns / 1ps

module dromu_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vin,        // input relative to AGND (V)
  input  logic       ovr_en,
  input  logic [7:0] ovr_code,
  input  logic       trim_ld,
  input  logic [8:0] trim_in,
  output logic [7:0] code,
  output logic       valid,
  output logic       ready,
  output logic [8:0] trim
);

  localparam real HIGH_NS = 3906.25;  // the clock's high half

  dromu_params p ();

  // CONTROLLER
  logic        cmp = 1'b0;  // the SR latch powers up either way; the model takes 0
  logic        half_lsb;
  logic        trk_vin;
  logic        trk_agnd;
  logic        arm;
  logic [8:0]  sel_vref;
  logic [8:0]  sel_vss_n;
  logic [8:0]  sel_tap;
  logic [15:1] tap_sel_n;

  dromu_ctrl ctrl (
    .clk      (clk),
    .rst_n    (rst_n),
    .cmp      (cmp),
    .ovr_en   (ovr_en),
    .ovr_code (ovr_code),
    .trim_ld  (trim_ld),
    .trim_in  (trim_in),
    .code     (code),
    .valid    (valid),
    .ready    (ready),
    .trim     (trim),
    .half_lsb (half_lsb),
    .trk_vin  (trk_vin),
    .trk_agnd (trk_agnd),
    .arm      (arm),
    .sel_vref (sel_vref),
    .sel_vss_n(sel_vss_n),
    .sel_tap  (sel_tap),
    .tap_sel_n(tap_sel_n)
  );

  // STRING AND BOTTOM PLATES
  // The plates are read where the model needs top: at a strobe, at the opening
  // and when a testbench asks. The selects are steady then. A plate with no
  // select keeps its last voltage.
  real    vref;
  real    tap_voltage [1:15];
  real    tap_bus = 0.0;
  real    bottom [0:8];
  real    cap [0:8];
  real    plates = 0.0;       // sum_i cap_i bottom_i
  bit     stale = 1'b1;
  integer doubles = 0;        // plate, tap bus or legs driven twice at the last read
  integer conflicts = 0;      // strobes that found any, and openings on mixed plates

  initial
    for (int i = 0; i < 9; i++) bottom[i] = 0.0;

  always @(sel_vref, sel_vss_n, sel_tap, tap_sel_n) stale = 1'b1;

  function automatic real plate_sum();
    logic [8:0]  to_vss;
    logic [8:0]  twice;
    logic [15:1] taps;
    if (!stale) return plates;
    to_vss = ~sel_vss_n;
    twice = sel_vref & to_vss | sel_vref & sel_tap | to_vss & sel_tap;
    taps = ~tap_sel_n;
    doubles = $countones(twice) + ($countones(taps) > 1 ? 1 : 0);
    for (int k = 1; k < 16; k++)
      if (tap_sel_n[k] === 1'b0) tap_bus = tap_voltage[k];
    plates = 0.0;
    for (int i = 0; i < 9; i++) begin
      if (sel_vref[i] === 1'b1)    bottom[i] = vref;
      else if (to_vss[i] === 1'b1) bottom[i] = 0.0;
      else if (sel_tap[i] === 1'b1) bottom[i] = tap_bus;
      plates += cap[i] * bottom[i];
    end
    stale = 1'b0;
    return plates;
  endfunction

  // NOISE DRAWS
  // The kT/C draws take a stream of their own, so that the comparator's draws
  // stay those of the same seed without them.
  integer seed = 1;
  integer ktc_seed;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    ktc_seed = seed ^ 32'h5bd1e995;
  end

  function automatic real uniform(bit ktc_stream);
    int draw;
    if (ktc_stream) draw = $random(ktc_seed);
    else draw = $random(seed);
    return ($itor(draw) + 2147483648.5) / 4294967296.0;
  endfunction

  function automatic real gaussian(bit ktc_stream);
    return $sqrt(-2.0 * $ln(uniform(ktc_stream))) * $cos(6.283185307179586 * uniform(ktc_stream));
  endfunction

  // TOP PLATE
  // Charge on top against AGND, q = sum_i cap_i (top - bottom_i) + c_top top.
  // While the switch conducts, top is its source. It opens with the pedestal of
  // the plates' rest, the flip shift if that rest moved at the last strobe and
  // a kT/C draw on top, and from then on q holds and
  // top = (q + sum_i cap_i bottom_i) / total.
  real  total = 1.0;
  real  q = 0.0;
  real  held_input = 0.0;  // input at the last opening (V)
  real  held_noise = 0.0;  // kT/C drawn at the last opening (V)
  real  open_delay_ns = 0.0;
  int   strobe_side = 0;     // rest of the binary plates at the last strobe
  logic opened = 1'b0;
  logic was_on = 1'b0;
  logic was_vin = 1'b0;

  initial begin
    wait (p.loaded);
    vref = p.vref;
    for (int k = 1; k < 16; k++) tap_voltage[k] = p.vref * p.tap[k];
    for (int j = 0; j < 8; j++) cap[j] = p.c[j];
    cap[8] = p.c_bias;
    total = p.c_bias + p.c_top;
    for (int j = 0; j < 8; j++) total += p.c[j];
    stale = 1'b1;
    open_delay_ns = p.open_delay * 1.0e9;
    if (!(open_delay_ns > 0.0 && open_delay_ns < HIGH_NS))
      $fatal(1, "model parameters: open_delay %g s does not fall inside the clock's high half", p.open_delay);
  end

  function automatic bit series_on();
    return (trk_vin === 1'b1 || trk_agnd === 1'b1) && !opened;
  endfunction

  function automatic real top_voltage();
    if (series_on()) return trk_vin === 1'b1 ? vin : 0.0;
    return (q + plate_sum()) / total;
  endfunction

  // The binary plates sit on vref or vss at R7, after a positive or a negative
  // decision, and on the tap bus through the calibration. Any other arrangement
  // at an opening counts as a conflict.
  function automatic int rest_side();
    if (sel_vref[7:0] === 8'hFF) return 1;
    if (sel_vss_n[7:0] === 8'h00) return -1;
    return 0;
  endfunction

  function automatic real rest_pedestal();
    if (rest_side() > 0) return p.pedestal_pos;
    if (rest_side() < 0) return p.pedestal_neg;
    if (sel_tap[7:0] !== 8'hFF) conflicts++;
    return p.pedestal;
  endfunction

  // Each direction of a rest move at R7 has its own shift: a move to the
  // positive side lifts top and kicks AGND, a move to the negative side far
  // less, so the two are not mirror images, and the block run measures each.
  function automatic real rest_flip();
    if (strobe_side == 0 || rest_side() == strobe_side) return 0.0;
    return rest_side() < 0 ? p.flip_shift_negative : p.flip_shift_positive;
  endfunction

  // The leg that was on gives the held input, so that tracking which ends with
  // both legs falling holds the right source too.
  always @(trk_vin, trk_agnd, opened) begin
    if (was_on && !series_on()) begin
      held_input = was_vin ? vin : 0.0;
      held_noise = p.ktc * gaussian(1'b1);
      q = total * (held_input + rest_pedestal() + rest_flip() + held_noise) - plate_sum();
    end
    was_on = series_on();
    was_vin = trk_vin === 1'b1;
  end

  // SAMPLING SWITCH
  // The open latch is set by arm once the clock has been high for the delay
  // cell's time, and cleared when both legs are off.
  always @(posedge clk)
    if (arm === 1'b1) begin
      #(open_delay_ns);
      if (clk === 1'b1 && arm === 1'b1) opened = 1'b1;
    end

  always @(trk_vin, trk_agnd)
    if (trk_vin !== 1'b1 && trk_agnd !== 1'b1) opened = 1'b0;

  // COMPARATOR
  real threshold = 0.0;  // toggle input of top against AGND at the last strobe (V)

  function automatic real toggle_input();
    return p.offset + p.trim_step * ($itor(trim) - 256.0) + (half_lsb === 1'b1 ? p.half_lsb : 0.0);
  endfunction

  always @(posedge clk) begin : strobe
    real top;
    top = top_voltage();
    void'(plate_sum());
    strobe_side = rest_side();
    if (rst_n === 1'b1 && (doubles > 0 || trk_vin === 1'b1 && trk_agnd === 1'b1)) conflicts++;
    threshold = toggle_input();
    cmp <= top > threshold + p.noise * gaussian(1'b0);
  end

endmodule
