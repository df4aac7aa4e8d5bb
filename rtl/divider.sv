// Sequential unsigned divider

module divider #(
  parameter int DIVIDEND_WIDTH = 24,
  parameter int DIVISOR_WIDTH = 12
) (
  input  logic                      ref_clk,
  input  logic                      rst_n,
  input  logic                      start,
  input  logic [DIVIDEND_WIDTH-1:0] dividend,
  input  logic [DIVISOR_WIDTH-1:0]  divisor,
  output logic                      done,
  output logic [DIVIDEND_WIDTH-1:0] quotient
);

  localparam int STEP_WIDTH = $clog2(DIVIDEND_WIDTH + 1);

  logic                     busy;
  logic [STEP_WIDTH-1:0]    steps_left;
  logic [DIVISOR_WIDTH-1:0] remainder;
  logic [DIVIDEND_WIDTH-1:0] shifter;
  logic [DIVISOR_WIDTH-1:0] divisor_q;
  logic [DIVISOR_WIDTH:0]   trial;
  logic [DIVISOR_WIDTH:0]   difference;

  // Shift in one dividend bit and subtract where it fits
  assign trial      = {remainder, shifter[DIVIDEND_WIDTH-1]};
  assign difference = trial - {1'b0, divisor_q};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      steps_left <= '0;
      remainder  <= '0;
      shifter    <= '0;
      divisor_q  <= '0;
      done       <= 1'b0;
      quotient   <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy       <= 1'b1;
        steps_left <= STEP_WIDTH'(DIVIDEND_WIDTH);
        remainder  <= '0;
        shifter    <= dividend;
        divisor_q  <= divisor;
      end else if (busy) begin
        if (!difference[DIVISOR_WIDTH]) begin
          remainder <= difference[DIVISOR_WIDTH-1:0];
          shifter   <= {shifter[DIVIDEND_WIDTH-2:0], 1'b1};
        end else begin
          remainder <= trial[DIVISOR_WIDTH-1:0];
          shifter   <= {shifter[DIVIDEND_WIDTH-2:0], 1'b0};
        end
        steps_left <= steps_left - 1'b1;
        if (steps_left == 1) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          quotient <= {shifter[DIVIDEND_WIDTH-2:0], ~difference[DIVISOR_WIDTH]};
        end
      end
    end
  end

endmodule
