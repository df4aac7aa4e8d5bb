// PI loop filter, early to fine in 2 ref_clk edges

module loop_filter (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic [23:0] kp_step,
  input  logic [23:0] ki_step,
  input  logic        preset_load,
  input  logic [4:0]  preset_coarse,
  input  logic [26:0] preset_integral,
  output logic [4:0]  coarse,
  output logic [10:0] fine,
  output logic        fine_end,
  output logic [26:0] integral
);

  // The decision sampled at ref edge n is captured at n+1 and reaches fine at n+2.
  // The loop model copies this depth, so keep the two stages in step with it.
  localparam int PIPELINE_DEPTH = 2;

  localparam int FRACTION = 16;
  localparam int WORD = 11 + FRACTION;
  localparam int WIDE = WORD + 3;
  localparam logic [WORD-1:0] FULL_SCALE = WORD'(2047) << FRACTION;
  localparam logic [WORD-1:0] MID_SCALE = WORD'(1024) << FRACTION;
  localparam logic signed [WIDE-1:0] ABOVE_FULL = -$signed(WIDE'(FULL_SCALE) + WIDE'(1));

  logic early_q;
  logic [FRACTION-1:0] dsm_accumulator;

  logic signed [WIDE-1:0] step_integral, step_proportional, integral_wide;
  logic signed [WIDE-1:0] integral_sum, integral_over, word_sum, word_over;
  logic integral_low, integral_high, word_low, word_high;
  logic [FRACTION-1:0] word_fraction;
  logic [FRACTION:0] word_dsm, step_dsm, back_dsm;
  logic [WORD-1:0] back_word;
  logic [10:0] word_fine, step_fine, back_fine;
  logic word_end, step_end;
  logic [WORD-1:0] preset_word;

  logic [WORD-1:0] integral_next;
  logic [FRACTION-1:0] dsm_next;
  logic [10:0] fine_next;
  logic fine_end_next;

  function automatic logic [WORD-1:0] clamp(input logic signed [WIDE-1:0] value);
    if (value < 0)
      return '0;
    else if (value > $signed(WIDE'(FULL_SCALE)))
      return FULL_SCALE;
    else
      return value[WORD-1:0];
  endfunction

  // Sign the steps by the captured decision
  assign step_integral     = early_q ? $signed(WIDE'(ki_step)) : -$signed(WIDE'(ki_step));
  assign step_proportional = early_q ? $signed(WIDE'(kp_step)) : -$signed(WIDE'(kp_step));
  assign integral_wide     = $signed(WIDE'(integral));

  // Integrate, then add the proportional step
  // Both sums and both clamp tests are formed side by side from the registers and selected
  // afterwards, so that only one adder lies on the path. The result equals clamping the
  // integral first and then the word.
  assign integral_sum  = integral_wide + step_integral;
  assign integral_over = integral_wide + step_integral + ABOVE_FULL;
  assign word_sum      = integral_wide + step_integral + step_proportional;
  assign word_over     = integral_wide + step_integral + step_proportional + ABOVE_FULL;
  assign integral_low  = integral_sum[WIDE-1];
  assign integral_high = !integral_over[WIDE-1];
  assign word_low      = word_sum[WIDE-1];
  assign word_high     = !word_over[WIDE-1];

  // Carry of the first-order modulator adds one LSB
  assign word_fraction = integral[FRACTION-1:0] + step_integral[FRACTION-1:0]
                         + step_proportional[FRACTION-1:0];
  assign word_dsm      = {1'b0, dsm_accumulator} + {1'b0, word_fraction};
  assign word_fine     = word_sum[WORD-1:FRACTION] + 11'(word_dsm[FRACTION]);
  assign word_end      = word_sum[WORD-1:0] == '0 || word_sum[WORD-1:0] == FULL_SCALE;

  // Words left when the integral clamps: the proportional step from 0, or back from full scale
  assign step_dsm  = {1'b0, dsm_accumulator} + {1'b0, kp_step[FRACTION-1:0]};
  assign step_fine = 11'(kp_step[23:FRACTION]) + 11'(step_dsm[FRACTION]);
  assign step_end  = kp_step == '0;
  assign back_word = FULL_SCALE - WORD'(kp_step);
  assign back_dsm  = {1'b0, dsm_accumulator} + {1'b0, back_word[FRACTION-1:0]};
  assign back_fine = back_word[WORD-1:FRACTION] + 11'(back_dsm[FRACTION]);

  always_comb begin
    integral_next = integral_sum[WORD-1:0];
    dsm_next      = word_dsm[FRACTION-1:0];
    fine_next     = word_fine;
    fine_end_next = word_end;
    if (integral_low) begin
      integral_next = '0;
      dsm_next      = early_q ? step_dsm[FRACTION-1:0] : dsm_accumulator;
      fine_next     = early_q ? step_fine : 11'd0;
      fine_end_next = early_q ? step_end : 1'b1;
    end else if (integral_high) begin
      integral_next = FULL_SCALE;
      dsm_next      = early_q ? dsm_accumulator : back_dsm[FRACTION-1:0];
      fine_next     = early_q ? 11'd2047 : back_fine;
      fine_end_next = early_q ? 1'b1 : step_end;
    end else if (word_low) begin
      dsm_next      = dsm_accumulator;
      fine_next     = 11'd0;
      fine_end_next = 1'b1;
    end else if (word_high) begin
      dsm_next      = dsm_accumulator;
      fine_next     = 11'd2047;
      fine_end_next = 1'b1;
    end
  end

  assign preset_word = clamp($signed(WIDE'(preset_integral)));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      early_q <= 1'b0;
    else
      early_q <= early;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse          <= 5'd16;
      integral        <= MID_SCALE;
      dsm_accumulator <= '0;
      fine            <= 11'd1024;
      fine_end        <= 1'b0;
    end else if (preset_load) begin
      coarse          <= preset_coarse;
      integral        <= preset_word;
      dsm_accumulator <= '0;
      fine            <= preset_word[WORD-1:FRACTION];
      fine_end        <= (preset_word == '0) || (preset_word == FULL_SCALE);
    end else begin
      integral        <= integral_next;
      dsm_accumulator <= dsm_next;
      fine            <= fine_next;
      fine_end        <= fine_end_next;
    end
  end

endmodule
