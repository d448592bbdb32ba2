// Successive-approximation controller of the dromu mu-law coder.
module dromu_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp,        // comparator decision, held between strobes
  input  logic        ovr_en,
  input  logic [7:0]  ovr_code,
  input  logic        trim_ld,
  input  logic [8:0]  trim_in,
  output logic [7:0]  code,
  output logic        valid,
  output logic        ready,
  output logic [8:0]  trim,
  output logic        half_lsb,
  output logic        trk_vin,
  output logic        trk_agnd,
  output logic        arm,
  output logic [8:0]  sel_vref,   // index 8 is the bias capacitor
  output logic [8:0]  sel_vss_n,  // active low: the leg is a lone nfet
  output logic [8:0]  sel_tap,
  output logic [15:1] tap_sel_n   // active low: the legs are lone nfets
);

  localparam int WAIT_CLOCKS = 22;  // plus two in the reset synchronizer
  localparam logic [8:0] TRIM_RESET = 9'd256;

  // Held votes a trim bit, 39 in all, each on its own sample. A wrong upper bit
  // needs an offset within the noise of its threshold, where it costs no more
  // than the noise, so the upper bits take fewer votes than the lower ones.
  function automatic logic [3:0] votes_for(logic [3:0] bit_index);
    unique case (bit_index)
      4'd8, 4'd7, 4'd6, 4'd5, 4'd4: return 4'd3;
      4'd3, 4'd2:                   return 4'd5;
      default:                      return 4'd7;
    endcase
  endfunction

  typedef enum logic [1:0] {S_WAIT, S_CAL, S_RUN} state_t;

  // RESET SYNCHRONIZER
  logic [1:0] rst_sync;
  logic       rst_q_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_q_n = rst_sync[1];

  // STATE
  state_t     state;
  logic [4:0] wait_count;
  logic [3:0] cal_bit;
  logic [3:0] vote_count;
  logic       cal_hold;
  logic [3:0] ones;
  logic [3:0] phase;
  logic       sign_q;
  logic       force_zero;
  logic [6:0] sar;

  logic       run;
  logic       keep;
  logic [3:0] votes_now;
  logic [3:0] votes;
  logic [2:0] trial_bit;

  assign run       = (state == S_RUN);
  assign keep      = (cmp == sign_q);
  assign votes_now = ones + {3'b000, cmp};
  assign votes     = votes_for(cal_bit);
  assign trial_bit = 3'(15 - phase);

  always_ff @(negedge clk or negedge rst_q_n) begin
    if (!rst_q_n) begin
      state      <= S_WAIT;
      wait_count <= '0;
      cal_bit    <= 4'd8;
      vote_count <= '0;
      cal_hold   <= 1'b0;
      ones       <= '0;
      trim       <= TRIM_RESET;
      half_lsb   <= 1'b0;
      ready      <= 1'b0;
      phase      <= '0;
      sign_q     <= 1'b1;
      force_zero <= 1'b0;
      sar        <= '0;
      code       <= 8'hFF;
      valid      <= 1'b0;
    end else begin
      valid <= 1'b0;

      unique case (state)
        S_WAIT: begin
          wait_count <= wait_count + 5'd1;
          if (wait_count == 5'(WAIT_CLOCKS - 1)) begin
            if (trim_ld) begin
              trim     <= trim_in;
              half_lsb <= 1'b1;
              ready    <= 1'b1;
              state    <= S_RUN;
            end else begin
              trim  <= TRIM_RESET;
              state <= S_CAL;
            end
          end
        end

        // TRIM SEARCH, MSB FIRST, MAJORITY VOTE A BIT
        // Each vote takes two clocks: the AGND leg tracks and the switch opens
        // after the strobe, as at R7, and the next strobe decides on the held
        // sample, as at R8. The trim then centres the decision that sets the
        // idle code, pedestal included.
        S_CAL: begin
          cal_hold <= !cal_hold;
          if (cal_hold) begin
            if (vote_count == votes - 4'd1) begin
              vote_count <= '0;
              ones       <= '0;
              if (votes_now > votes >> 1) trim[cal_bit] <= 1'b0;
              if (cal_bit == 4'd0) begin
                half_lsb <= 1'b1;
                ready    <= 1'b1;
                phase    <= '0;
                state    <= S_RUN;
              end else begin
                trim[cal_bit - 4'd1] <= 1'b1;
                cal_bit              <= cal_bit - 4'd1;
              end
            end else begin
              vote_count <= vote_count + 4'd1;
              ones       <= votes_now;
            end
          end
        end

        // CONVERSION FRAME
        S_RUN: begin
          phase <= phase + 4'd1;
          if (phase == 4'd7) sign_q <= cmp;
          if (phase == 4'd8) begin
            force_zero <= (cmp != sign_q);
            sar        <= 7'b100_0000;
          end
          if (phase >= 4'd9) begin
            if (!keep) sar[trial_bit] <= 1'b0;
            if (trial_bit != 3'd0) sar[trial_bit - 3'd1] <= 1'b1;
          end
          if (phase == 4'd15) begin
            valid <= 1'b1;
            if (ovr_en)
              code <= ovr_code;
            else if (force_zero)
              code <= {sign_q, 7'h7F};
            else
              code <= {sign_q, ~{sar[6:1], keep & sar[0]}};
          end
        end

        default: state <= S_WAIT;
      endcase
    end
  end

  // ARRAY CONTROL
  logic        rest_pos;
  logic        parked;
  logic        trial_on;
  logic [6:0]  trial;
  logic [2:0]  segment;
  logic [3:0]  step;
  logic [3:0]  tap_index;
  logic [8:0]  sel_vss;
  logic [15:1] tap_sel;

  assign parked   = !run || phase == 4'd0;
  assign trial_on = run && phase >= 4'd9;
  assign trial    = ovr_en ? ~ovr_code[6:0] : sar;
  assign segment  = trial[6:4];
  assign step     = trial[3:0];

  // the rest level follows each tracking decision as soon as the latch has it
  always_comb begin
    if (ovr_en)
      rest_pos = ovr_code[7];
    else if (run && phase >= 4'd1 && phase <= 4'd7)
      rest_pos = cmp;
    else
      rest_pos = sign_q;
  end

  assign tap_index = rest_pos ? 4'd0 - step : step;  // 16 - step for a positive sample

  always_comb begin
    sel_vref = '0;
    sel_vss  = '0;
    sel_tap  = '0;
    tap_sel  = '0;

    for (int j = 0; j < 8; j++) begin
      if (parked)
        sel_tap[j] = 1'b1;
      else if (trial_on && 3'(j) < segment)
        {sel_vref[j], sel_vss[j]} = rest_pos ? 2'b01 : 2'b10;
      else if (trial_on && 3'(j) == segment && step != 4'd0)
        sel_tap[j] = 1'b1;
      else
        {sel_vref[j], sel_vss[j]} = rest_pos ? 2'b10 : 2'b01;
    end

    // bias capacitor: one string step inside the rest level, out at the first trial
    if (trial_on)
      {sel_vref[8], sel_vss[8]} = rest_pos ? 2'b10 : 2'b01;
    else
      sel_tap[8] = 1'b1;

    if (parked)
      tap_sel[8] = 1'b1;
    else if (trial_on && step != 4'd0)
      tap_sel[tap_index] = 1'b1;
    else if (rest_pos)
      tap_sel[15] = 1'b1;
    else
      tap_sel[1] = 1'b1;
  end

  assign sel_vss_n = ~sel_vss;
  assign tap_sel_n = ~tap_sel;

  // Both legs stay off through reset and the first wait clocks, which clears the
  // sampling switch's open latch and charges the AGND leg's boost capacitor.
  assign trk_vin  = run && phase <= 4'd7;
  assign trk_agnd = (state == S_CAL && !cal_hold) || (state == S_WAIT && wait_count >= 5'd2);
  assign arm      = (run && phase == 4'd7) || (state == S_CAL && !cal_hold);

endmodule
