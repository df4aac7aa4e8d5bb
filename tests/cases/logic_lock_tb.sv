`timescale 1ns/1ps
// Lock detector driven from a list of cycles

module logic_lock_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        acquisition = 1'b0;
  logic        window_clear = 1'b0;
  logic        decision = 1'b0;
  logic [9:0]  run_length;
  logic        count_done = 1'b0;
  logic [12:0] count = '0;
  logic        fine_end = 1'b0;
  logic        watch_fine = 1'b0;
  logic        lock_met, run_loss, count_loss, fine_end_loss;

  run_length runs (.ref_clk, .rst_n, .clear(1'b0), .decision, .length(run_length));
  lock_detector dut (.*);

  string stimulus_name;
  int stimulus, fields, cycle;
  int in_enable, in_acquisition, in_decision, in_count_done, in_count, in_fine_end;

  always #4 ref_clk = ~ref_clk;

  // Report each flag in the cycle it is raised
  always @(posedge ref_clk) begin
    if (lock_met)      $display("lock_met %0d", cycle);
    if (run_loss)      $display("run_loss %0d", cycle);
    if (count_loss)    $display("count_loss %0d", cycle);
    if (fine_end_loss) $display("fine_end_loss %0d", cycle);
  end

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_name))
      $fatal(1, "usage: +stimulus=FILE");
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0)
      $fatal(1, "cannot open %s", stimulus_name);
    repeat (2) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    cycle = 0;
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d\n", in_enable, in_acquisition, in_decision,
                       in_count_done, in_count, in_fine_end);
      if (fields != 6)
        $fatal(1, "stimulus row %0d has %0d fields", cycle, fields);
      @(negedge ref_clk);
      enable = in_enable[0];
      acquisition = in_acquisition[0];
      decision = in_decision[0];
      count_done = in_count_done[0];
      count = in_count[12:0];
      fine_end = in_fine_end[0];
      watch_fine = in_enable[0];
      @(posedge ref_clk);
      #1 cycle++;
    end
    $display("lock_tb: %0d cycles", cycle);
    $finish;
  end

endmodule
