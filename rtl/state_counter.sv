// Phase advance of div8 per reference cycle

module state_counter (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] div_state,
  output logic [3:0] advance
);

  logic [3:0] state_meta, state_sync;
  logic [2:0] index, index_previous;
  logic       index_valid;
  logic [2:0] step;

  // Synchronise the state bits
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state_meta <= '0;
      state_sync <= '0;
    end else begin
      state_meta <= div_state;
      state_sync <= state_meta;
    end
  end

  // Decode the count of eight, written {s3,s2,s1,s0}
  always_comb begin
    index_valid = 1'b1;
    case (state_sync)
      4'b0000: index = 3'd0;
      4'b0001: index = 3'd1;
      4'b0011: index = 3'd2;
      4'b0111: index = 3'd3;
      4'b1111: index = 3'd4;
      4'b1110: index = 3'd5;
      4'b1100: index = 3'd6;
      4'b1000: index = 3'd7;
      default: begin
        index = index_previous;
        index_valid = 1'b0;
      end
    endcase
  end

  // A state outside the count only appears while div8 corrects itself, so it counts as no move.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      index_previous <= '0;
    else if (index_valid)
      index_previous <= index;
  end

  // Add eight to the wrapped difference, -4 to +3
  assign step = index - index_previous;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      advance <= 4'd8;
    else
      advance <= 4'd8 + {step[2], step};
  end

endmodule
