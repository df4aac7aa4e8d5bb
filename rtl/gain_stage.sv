// Acquisition gear applied to the tracking gains

module gain_stage (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [15:0] kp,
  input  logic [15:0] ki,
  input  logic [15:0] gear_factors,
  output logic [23:0] kp_geared,
  output logic [23:0] ki_geared
);

  logic [23:0] kp_product, ki_product;

  // Scale by factors with 3 fractional bits, rounding down
  assign kp_product = {8'd0, kp} * {16'd0, gear_factors[7:0]};
  assign ki_product = {8'd0, ki} * {16'd0, gear_factors[15:8]};

  // Register the products so that the multipliers stay off the filter's path
  // The gains and factors are static while the gear runs, so one edge of delay is harmless.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_geared <= '0;
      ki_geared <= '0;
    end else begin
      kp_geared <= kp_product >> 3;
      ki_geared <= ki_product >> 3;
    end
  end

endmodule
