// Quadrature monitor search

module monitor_search (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] settle_cycles,
  input  logic       decision,
  output logic       enable,
  output logic [5:0] tap,
  output logic [5:0] result,
  output logic       done
);

  // The comparator's decision reaches here through two flip-flops a cycle after it is made, so
  // each wait adds three edges to the settling time.
  localparam logic [8:0] DECISION_LATENCY = 9'd3;

  logic [2:0] bit_index;
  logic [5:0] found;
  logic [5:0] kept;
  logic [8:0] wait_left;

  // Keep the trial bit when the comparator says the skew is at or above it
  assign kept = decision ? tap : found;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable    <= 1'b0;
      tap       <= 6'd32;
      result    <= '0;
      done      <= 1'b0;
      bit_index <= '0;
      found     <= '0;
      wait_left <= '0;
    end else if (start) begin
      enable    <= 1'b1;
      done      <= 1'b0;
      tap       <= 6'd32;
      bit_index <= 3'd5;
      found     <= '0;
      wait_left <= 9'(settle_cycles) + DECISION_LATENCY;
    end else if (enable) begin
      if (wait_left != 0) begin
        wait_left <= wait_left - 9'd1;
      end else if (bit_index == 0) begin
        enable <= 1'b0;
        done   <= 1'b1;
        result <= kept;
        tap    <= kept;
      end else begin
        found     <= kept;
        tap       <= kept | (6'd1 << (bit_index - 3'd1));
        bit_index <= bit_index - 3'd1;
        wait_left <= 9'(settle_cycles) + DECISION_LATENCY;
      end
    end
  end

endmodule
