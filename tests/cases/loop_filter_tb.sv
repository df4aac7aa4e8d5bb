`timescale 1ns/1ps
// Loop filter testbench

module loop_filter_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic [23:0] kp_step = '0;
  logic [23:0] ki_step = '0;
  logic        preset_load = 1'b0;
  logic [4:0]  preset_coarse = '0;
  logic [26:0] preset_integral = '0;
  logic [4:0]  coarse;
  logic [10:0] fine;
  logic        fine_end;
  logic [26:0] integral;

  loop_filter dut (.*);

  string stimulus_name, result_name;
  int stimulus, result, count, cycle;
  int in_reset, in_early, in_load, in_coarse;
  int unsigned in_kp, in_ki, in_integral;

  always #4 ref_clk = ~ref_clk;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("result=%s", result_name))
      $fatal(1, "usage: +stimulus=FILE +result=FILE");
    stimulus = $fopen(stimulus_name, "r");
    result = $fopen(result_name, "w");
    if (stimulus == 0 || result == 0)
      $fatal(1, "cannot open %s or %s", stimulus_name, result_name);

    // Apply each row 1 ns after a rising edge, as the detector's flip-flop would
    cycle = 0;
    while (!$feof(stimulus)) begin
      @(posedge ref_clk);
      count = $fscanf(stimulus, "%d %d %d %d %d %d %d\n",
                      in_reset, in_early, in_kp, in_ki, in_load, in_coarse, in_integral);
      if (count != 7)
        $fatal(1, "stimulus row %0d has %0d fields", cycle, count);
      #1 rst_n = in_reset[0];
      early = in_early[0];
      kp_step = in_kp[23:0];
      ki_step = in_ki[23:0];
      preset_load = in_load[0];
      preset_coarse = in_coarse[4:0];
      preset_integral = in_integral[26:0];

      // Record the state before the next edge
      #6 $fdisplay(result, "%0d %0d %0d", coarse, fine, fine_end);
      cycle++;
    end
    $fclose(result);
    $display("loop_filter_tb: %0d cycles", cycle);
    $finish;
  end

endmodule
