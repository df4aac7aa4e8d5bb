// Filter steps from the gains and the gear factors

module gain_stage (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [15:0] kp,
  input  logic [15:0] ki,
  input  logic [11:0] kp_factor,
  input  logic [11:0] ki_factor,
  output logic [23:0] kp_step,
  output logic [23:0] ki_step
);

  logic [27:0] kp_product, ki_product;

  // Scale by factors with 3 fractional bits, saturating at 24 bits
  assign kp_product = (kp * kp_factor) >> 3;
  assign ki_product = (ki * ki_factor) >> 3;

  // Register the steps so that the multipliers stay out of the filter's path
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      kp_step <= '0;
      ki_step <= '0;
    end else begin
      kp_step <= (kp_product[27:24] != 0) ? 24'hFFFFFF : kp_product[23:0];
      ki_step <= (ki_product[27:24] != 0) ? 24'hFFFFFF : ki_product[23:0];
    end
  end

endmodule
