`timescale 1ns/1ps
// Divider against a list of operands

module logic_divider_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [23:0] dividend = '0;
  logic [11:0] divisor = '0;
  logic        done;
  logic [23:0] quotient;

  divider #(.DIVIDEND_WIDTH(24), .DIVISOR_WIDTH(12)) dut (.*);

  string stimulus_name;
  int stimulus, fields, row, latency;
  int unsigned in_dividend, in_divisor;

  always #4 ref_clk = ~ref_clk;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_name))
      $fatal(1, "usage: +stimulus=FILE");
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0)
      $fatal(1, "cannot open %s", stimulus_name);
    repeat (2) @(posedge ref_clk);
    #1 rst_n = 1'b1;

    // Divide each row and report the cycles it took
    row = 0;
    while (!$feof(stimulus)) begin
      fields = $fscanf(stimulus, "%d %d\n", in_dividend, in_divisor);
      if (fields != 2)
        $fatal(1, "stimulus row %0d has %0d fields", row, fields);
      @(posedge ref_clk);
      #1 dividend = in_dividend[23:0];
      divisor = in_divisor[11:0];
      start = 1'b1;
      @(posedge ref_clk);
      #1 start = 1'b0;
      dividend = '0;
      divisor = '0;
      latency = 1;
      while (!done) begin
        @(posedge ref_clk);
        #1 latency++;
      end
      $display("quotient %0d %0d %0d %0d", in_dividend, in_divisor, quotient, latency);
      row++;
    end
    $display("divider_tb: %0d rows", row);
    $finish;
  end

endmodule
