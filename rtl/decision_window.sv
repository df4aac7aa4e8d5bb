// Early count and longest run over a window of decisions

module decision_window #(
  parameter int LENGTH = 256
) (
  input  logic                       ref_clk,
  input  logic                       rst_n,
  input  logic                       clear,
  input  logic                       decision,
  input  logic [9:0]                 run_length,
  output logic                       done,
  output logic [$clog2(LENGTH):0]    early_count,
  output logic [9:0]                 longest_run
);

  localparam int COUNT_WIDTH = $clog2(LENGTH) + 1;

  logic [COUNT_WIDTH-1:0] position;
  logic [COUNT_WIDTH-1:0] early_sum;
  logic [9:0]             run_peak;
  logic [COUNT_WIDTH-1:0] early_next;
  logic [9:0]             peak_next;

  assign early_next = early_sum + COUNT_WIDTH'(decision);
  assign peak_next  = (run_length > run_peak) ? run_length : run_peak;

  // Take runs that began in the previous window, as the loop sees them
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      position    <= '0;
      early_sum   <= '0;
      run_peak    <= '0;
      done        <= 1'b0;
      early_count <= '0;
      longest_run <= '0;
    end else if (clear) begin
      position  <= '0;
      early_sum <= '0;
      run_peak  <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (position == COUNT_WIDTH'(LENGTH - 1)) begin
        position    <= '0;
        early_sum   <= '0;
        run_peak    <= '0;
        done        <= 1'b1;
        early_count <= early_next;
        longest_run <= peak_next;
      end else begin
        position  <= position + 1'b1;
        early_sum <= early_next;
        run_peak  <= peak_next;
      end
    end
  end

endmodule
