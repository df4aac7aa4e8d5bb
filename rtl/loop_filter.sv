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
  localparam logic [WORD-1:0] FULL_SCALE = WORD'(2047) << FRACTION;
  localparam logic [WORD-1:0] MID_SCALE = WORD'(1024) << FRACTION;

  logic early_q;
  logic [FRACTION-1:0] dsm_accumulator;

  logic signed [WORD+2:0] step_proportional;
  logic signed [WORD+2:0] step_integral;
  logic signed [WORD+2:0] integral_sum;
  logic [WORD-1:0] integral_next;
  logic signed [WORD+2:0] word_sum;
  logic [WORD-1:0] fine_word;
  logic [FRACTION:0] dsm_sum;
  logic [10:0] fine_next;
  logic [WORD-1:0] preset_word;

  function automatic logic [WORD-1:0] clamp(input logic signed [WORD+2:0] value);
    if (value < 0)
      return '0;
    else if (value > $signed({3'b000, FULL_SCALE}))
      return FULL_SCALE;
    else
      return value[WORD-1:0];
  endfunction

  // Widen the steps
  assign step_proportional = $signed({6'b0, kp_step});
  assign step_integral     = $signed({6'b0, ki_step});

  // Integrate, then add the proportional step
  assign integral_sum  = $signed({3'b000, integral}) + (early_q ? step_integral : -step_integral);
  assign integral_next = clamp(integral_sum);
  assign word_sum      = $signed({3'b000, integral_next}) + (early_q ? step_proportional : -step_proportional);
  assign fine_word     = clamp(word_sum);
  assign preset_word   = clamp($signed({3'b000, preset_integral}));

  // Carry of the first-order modulator adds one LSB
  assign dsm_sum   = {1'b0, dsm_accumulator} + {1'b0, fine_word[FRACTION-1:0]};
  assign fine_next = fine_word[WORD-1:FRACTION] + 11'(dsm_sum[FRACTION]);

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
      dsm_accumulator <= dsm_sum[FRACTION-1:0];
      fine            <= fine_next;
      fine_end        <= (fine_word == '0) || (fine_word == FULL_SCALE);
    end
  end

endmodule
