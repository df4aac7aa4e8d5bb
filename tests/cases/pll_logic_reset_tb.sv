`timescale 1ns/1ps
// Unknown outputs of pll_logic after reset

module pll_logic_reset_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        early = 1'b0;
  logic [3:0]  div_state = 4'b0011;
  logic        osc_pd;
  logic [4:0]  coarse;
  logic [10:0] fine;
  logic        mon_en;
  logic [5:0]  mon_tap;
  logic        mon_decision = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        locked;

  pll_logic dut (.*);

  int unknown;

  always #4 ref_clk = ~ref_clk;

  function automatic int unknown_bits(input logic [63:0] value, input int width);
    int count = 0;
    for (int index = 0; index < width; index++)
      if (value[index] === 1'bx || value[index] === 1'bz)
        count++;
    return count;
  endfunction

  // Count X and Z on every output bit and on the read of every address
  task automatic scan(input string phase);
    int found = 0;
    int address;
    found += unknown_bits(64'(osc_pd), 1);
    found += unknown_bits(64'(coarse), 5);
    found += unknown_bits(64'(fine), 11);
    found += unknown_bits(64'(mon_en), 1);
    found += unknown_bits(64'(mon_tap), 6);
    found += unknown_bits(64'(locked), 1);
    for (address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #0.1;
      found += unknown_bits(64'(reg_rdata), 16);
    end
    reg_addr = 4'd0;
    $display("%s: %0d unknown output bits", phase, found);
    unknown += found;
  endtask

  initial begin
    unknown = 0;
    #1 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #1 scan("in reset");
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1 scan("after release");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
