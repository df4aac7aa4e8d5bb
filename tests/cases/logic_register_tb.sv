`timescale 1ns/1ps
// Register writes and reads of pll_logic

module logic_register_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        early = 1'b0;
  logic [3:0]  div_state = 4'b0000;
  logic        osc_pd;
  logic [4:0]  coarse;
  logic [10:0] fine;
  logic        mon_en;
  logic [5:0]  mon_tap;
  logic        mon_decision = 1'b1;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        locked;

  pll_logic dut (.*);

  always #4 ref_clk = ~ref_clk;

  task automatic write(input int address, input int data);
    @(negedge ref_clk);
    reg_addr = address[3:0];
    reg_wdata = data[15:0];
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic dump(input string label);
    int address;
    @(negedge ref_clk);
    for (address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #0.1 $display("%s %0d %0d", label, address, reg_rdata);
    end
    $display("%s pins %0d %0d %0d %0d", label, osc_pd, mon_en, mon_tap, coarse);
  endtask

  // Read the reset values, then write every address with a pattern in manual mode
  initial begin
    int address;
    rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    dump("reset");
    write(0, 16'h000A);
    for (address = 1; address < 16; address++)
      write(address, 16'hA5C0 + address);
    repeat (4) @(posedge ref_clk);
    dump("written");
    write(0, 16'h0002);
    repeat (3) @(posedge ref_clk);
    dump("cleared");
    repeat (1300) @(posedge ref_clk);
    dump("searched");
    $finish;
  end

endmodule
