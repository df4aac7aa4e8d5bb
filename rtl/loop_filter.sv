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

  logic signed [WIDE-1:0] integral_wide, ki_wide, kp_wide;
  logic signed [WIDE-1:0] integral_up, integral_down, integral_over_up, integral_over_down;
  logic signed [WIDE-1:0] word_up, word_down, word_over_up, word_over_down;
  logic signed [WIDE-1:0] integral_sum, word_sum;
  logic integral_low, integral_high, word_low, word_high;
  logic [FRACTION:0] word_dsm_up, word_dsm_down, step_dsm, back_dsm;
  logic [FRACTION-1:0] word_dsm;
  logic [10:0] word_fine_up, word_fine_down, word_fine, step_fine, back_fine;
  logic [WORD-1:0] back_word;
  logic word_end, step_end;
  logic [WORD-1:0] integral_kept;
  logic [FRACTION-1:0] word_left, step_left, back_left;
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

  assign integral_wide = $signed(WIDE'(integral));
  assign ki_wide       = $signed(WIDE'(ki_step));
  assign kp_wide       = $signed(WIDE'(kp_step));

  // Integrate, then add the proportional step
  // Every sum and clamp test is formed for both decisions from the registers and the
  // decision only selects among them, so that one adder lies on the path. The result
  // equals clamping the integral first and then the word.
  assign integral_up        = integral_wide + ki_wide;
  assign integral_down      = integral_wide - ki_wide;
  assign integral_over_up   = integral_wide + ki_wide + ABOVE_FULL;
  assign integral_over_down = integral_wide - ki_wide + ABOVE_FULL;
  assign word_up            = integral_wide + ki_wide + kp_wide;
  assign word_down          = integral_wide - ki_wide - kp_wide;
  assign word_over_up       = integral_wide + ki_wide + kp_wide + ABOVE_FULL;
  assign word_over_down     = integral_wide - ki_wide - kp_wide + ABOVE_FULL;

  // Carry of the first-order modulator adds one LSB
  assign word_dsm_up    = {1'b0, dsm_accumulator} + {1'b0, word_up[FRACTION-1:0]};
  assign word_dsm_down  = {1'b0, dsm_accumulator} + {1'b0, word_down[FRACTION-1:0]};
  assign word_fine_up   = word_up[WORD-1:FRACTION] + 11'(word_dsm_up[FRACTION]);
  assign word_fine_down = word_down[WORD-1:FRACTION] + 11'(word_dsm_down[FRACTION]);

  // Take the decision's sums
  assign integral_sum  = early_q ? integral_up : integral_down;
  assign word_sum      = early_q ? word_up : word_down;
  assign word_dsm      = early_q ? word_dsm_up[FRACTION-1:0] : word_dsm_down[FRACTION-1:0];
  assign word_fine     = early_q ? word_fine_up : word_fine_down;
  assign integral_low  = integral_sum[WIDE-1];
  assign integral_high = early_q ? !integral_over_up[WIDE-1] : !integral_over_down[WIDE-1];
  assign word_low      = word_sum[WIDE-1];
  assign word_high     = early_q ? !word_over_up[WIDE-1] : !word_over_down[WIDE-1];
  assign word_end      = word_sum[WORD-1:0] == '0 || word_sum[WORD-1:0] == FULL_SCALE;

  // Words left when the integral clamps: the proportional step from 0, or back from full scale
  assign step_dsm  = {1'b0, dsm_accumulator} + {1'b0, kp_step[FRACTION-1:0]};
  assign step_fine = 11'(kp_step[23:FRACTION]) + 11'(step_dsm[FRACTION]);
  assign step_end  = kp_step == '0;
  assign back_word = FULL_SCALE - WORD'(kp_step);
  assign back_dsm  = {1'b0, dsm_accumulator} + {1'b0, back_word[FRACTION-1:0]};
  assign back_fine = back_word[WORD-1:FRACTION] + 11'(back_dsm[FRACTION]);

  assign integral_kept = integral_sum[WORD-1:0];
  assign word_left     = word_dsm;
  assign step_left     = step_dsm[FRACTION-1:0];
  assign back_left     = back_dsm[FRACTION-1:0];

  // Select the clamped case
  always_comb begin
    integral_next = integral_kept;
    dsm_next      = word_left;
    fine_next     = word_fine;
    fine_end_next = word_end;
    if (integral_low) begin
      integral_next = '0;
      dsm_next      = early_q ? step_left : dsm_accumulator;
      fine_next     = early_q ? step_fine : 11'd0;
      fine_end_next = early_q ? step_end : 1'b1;
    end else if (integral_high) begin
      integral_next = FULL_SCALE;
      dsm_next      = early_q ? dsm_accumulator : back_left;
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
