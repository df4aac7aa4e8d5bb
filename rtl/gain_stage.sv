// Filter steps of each gear

module gain_stage #(
  parameter logic [23:0] PULLIN_KP_SHIFT = {4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8},
  parameter logic [23:0] PULLIN_KI_SHIFT = {4'd3, 4'd3, 4'd4, 4'd6, 4'd8, 4'd10}
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [15:0] kp,
  input  logic [15:0] ki,
  input  logic [15:0] gear_factors,
  input  logic [1:0]  gear,
  input  logic [2:0]  stage,
  output logic [23:0] kp_step,
  output logic [23:0] ki_step
);

  logic [23:0] kp_geared, ki_geared;
  logic [3:0]  kp_shift;
  logic [23:0] kp_product, ki_product;
  logic [3:0]  ki_shift;
  logic [39:0] kp_shifted, ki_shifted;

  // Scale by the acquisition factors (3 fractional bits, floor) ahead of use
  // The register and factors are static while the gear runs, so one edge of delay is harmless.
  assign kp_product = {8'd0, kp} * {16'd0, gear_factors[7:0]};
  assign ki_product = {8'd0, ki} * {16'd0, gear_factors[15:8]};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_geared <= '0;
      ki_geared <= '0;
    end else begin
      kp_geared <= kp_product >> 3;
      ki_geared <= ki_product >> 3;
    end
  end

  // Shift for the pull-in stage, saturating at 24 bits
  assign kp_shift   = PULLIN_KP_SHIFT[4 * stage +: 4];
  assign ki_shift   = PULLIN_KI_SHIFT[4 * stage +: 4];
  assign kp_shifted = {24'd0, kp} << kp_shift;
  assign ki_shifted = {24'd0, ki} << ki_shift;

  always_comb begin
    case (gear)
      2'd1: begin
        kp_step = kp_geared;
        ki_step = ki_geared;
      end
      2'd2: begin
        kp_step = (kp_shifted[39:24] != 0) ? 24'hFFFFFF : kp_shifted[23:0];
        ki_step = (ki_shifted[39:24] != 0) ? 24'hFFFFFF : ki_shifted[23:0];
      end
      default: begin
        kp_step = {8'd0, kp};
        ki_step = {8'd0, ki};
      end
    endcase
  end

endmodule
