// Gated sum of the phase advance

module count_gate (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [3:0]  advance,
  input  logic        start,
  input  logic        long_gate,
  output logic        done,
  output logic        busy,
  output logic [12:0] count
);

  logic [9:0]  cycles_left;
  logic [12:0] sum;

  // Count 128 or 512 reference cycles from the cycle after start
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      cycles_left <= '0;
      sum         <= '0;
      done        <= 1'b0;
      count       <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy        <= 1'b1;
        cycles_left <= long_gate ? 10'd511 : 10'd127;
        sum         <= '0;
      end else if (busy) begin
        sum <= sum + 13'(advance);
        if (cycles_left == 0) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= sum + 13'(advance);
        end else begin
          cycles_left <= cycles_left - 10'd1;
        end
      end
    end
  end

endmodule
