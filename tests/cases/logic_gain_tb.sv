`timescale 1ns/1ps
// Filter steps of every gear and pull-in stage

module logic_gain_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] kp = 16'd23042;
  logic [15:0] ki = 16'd194;
  logic [15:0] gear_factors = 16'h2816;
  logic [1:0]  gear = 2'd0;
  logic [2:0]  stage = 3'd0;
  logic [23:0] kp_step, ki_step;

  gain_stage dut (.*);

  int gear_index, stage_index;

  always #4 ref_clk = ~ref_clk;

  initial begin
    void'($value$plusargs("kp=%d", kp));
    void'($value$plusargs("ki=%d", ki));
    void'($value$plusargs("gear_factors=%d", gear_factors));
    repeat (2) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    for (gear_index = 0; gear_index < 3; gear_index++)
      for (stage_index = 0; stage_index < 6; stage_index++) begin
        #1 gear = gear_index[1:0];
        stage = stage_index[2:0];
        #1 $display("step %0d %0d %0d %0d", gear_index, stage_index, kp_step, ki_step);
      end
    $finish;
  end

endmodule
