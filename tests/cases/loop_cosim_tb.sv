`timescale 1ps/1ps
// d_cosim wrapper testbench

module loop_cosim_tb;

  logic ref_clk = 1'b0;
  logic early = 1'b1;
  logic [15:0] out;
  int late = 0;
  int edge_count = 0;

  loop_cosim wrapper (.in({ref_clk, early}), .out);

  always #4000 ref_clk = ~ref_clk;

  // Hold early low until 1 ns after edge +late when it is given
  initial begin
    if ($value$plusargs("late=%d", late))
      early = 1'b0;
  end

  always @(posedge ref_clk) begin
    edge_count++;
    if (late != 0 && edge_count == late)
      #1000 early = 1'b1;
  end

  // Print the codes 1 ns before each rising edge
  initial begin
    #1;
    $display("codes %0d %0d", out[15:11], out[10:0]);
    repeat (12) begin
      @(posedge ref_clk);
      #7000 $display("codes %0d %0d", out[15:11], out[10:0]);
    end
    $finish;
  end

endmodule
