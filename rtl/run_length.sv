// Length of the current run of equal decisions

module run_length (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       decision,
  output logic [9:0] length
);

  logic       last;
  logic [9:0] length_q;

  // Count the present decision, saturating
  always_comb begin
    if (clear || length_q == 0 || decision != last)
      length = 10'd1;
    else if (length_q == 10'd1023)
      length = length_q;
    else
      length = length_q + 10'd1;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      last     <= 1'b0;
      length_q <= '0;
    end else begin
      last     <= decision;
      length_q <= length;
    end
  end

endmodule
