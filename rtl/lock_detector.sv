// Lock and loss-of-lock detection

module lock_detector #(
  parameter int BALANCE_LOW = 103,
  parameter int BALANCE_HIGH = 153,
  parameter int LOCK_RUN = 16,
  parameter int COUNT_TARGET = 4096,
  parameter int COUNT_TOLERANCE = 2,
  parameter int COUNT_LOSS = 5,
  parameter int TRACK_RUN = 512,
  parameter int ACQUIRE_RUN = 64,
  parameter int FINE_END_CYCLES = 64
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        acquisition,
  input  logic        window_clear,
  input  logic        decision,
  input  logic [9:0]  run_length,
  input  logic        count_done,
  input  logic [12:0] count,
  input  logic        fine_end,
  input  logic        watch_fine,
  output logic        lock_met,
  output logic        run_loss,
  output logic        count_loss,
  output logic        fine_end_loss
);

  logic        window_done;
  logic [8:0]  early_count;
  logic [9:0]  longest_run;
  logic        count_fresh;
  logic        count_near;
  logic [12:0] count_error;
  logic [6:0]  fine_end_cycles;

  decision_window #(.LENGTH(256)) window (
    .ref_clk, .rst_n,
    .clear(!enable || window_clear),
    .decision,
    .run_length,
    .done(window_done),
    .early_count,
    .longest_run
  );

  assign count_error = (count >= 13'(COUNT_TARGET)) ? count - 13'(COUNT_TARGET)
                                                    : 13'(COUNT_TARGET) - count;

  // Hold the last count taken since the detector was enabled
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count_fresh <= 1'b0;
      count_near  <= 1'b0;
    end else if (!enable) begin
      count_fresh <= 1'b0;
      count_near  <= 1'b0;
    end else if (count_done) begin
      count_fresh <= 1'b1;
      count_near  <= count_error <= 13'(COUNT_TOLERANCE);
    end
  end

  assign lock_met = enable && window_done && count_fresh && count_near
                    && early_count >= 9'(BALANCE_LOW) && early_count <= 9'(BALANCE_HIGH)
                    && longest_run <= 10'(LOCK_RUN);

  // Flag the three ways out of lock
  assign run_loss   = enable && run_length > (acquisition ? 10'(ACQUIRE_RUN) : 10'(TRACK_RUN));
  assign count_loss = enable && count_done && count_error > 13'(COUNT_LOSS);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      fine_end_cycles <= '0;
    else if (!watch_fine || !fine_end)
      fine_end_cycles <= '0;
    else if (fine_end_cycles != 7'(FINE_END_CYCLES))
      fine_end_cycles <= fine_end_cycles + 1'b1;
  end

  assign fine_end_loss = watch_fine && fine_end_cycles == 7'(FINE_END_CYCLES);

endmodule
