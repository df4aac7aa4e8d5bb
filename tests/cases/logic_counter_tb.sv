`timescale 1ps/1ps
// Counter and gate against a Johnson counter sampled with skew

module logic_counter_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  div_state = '0;
  logic [3:0]  advance;
  logic        start = 1'b0;
  logic        long_gate = 1'b0;
  logic        done, busy;
  logic [12:0] count;

  state_counter counter (.ref_clk, .rst_n, .div_state, .advance);
  count_gate gate (.ref_clk, .rst_n, .advance, .start, .long_gate, .done, .busy, .count);

  real ratio = 1.0;
  real skew = 0.3;
  real window = 0.05;
  real position = 0.0;
  int  gates = 20;
  int  seed = 1;
  int  stopped = 0;
  int  gate_index;

  function automatic logic [3:0] johnson(input real steps);
    int index;
    index = int'($floor(steps) - 8.0 * $floor($floor(steps) / 8.0));
    case (index)
      0: return 4'b0000;
      1: return 4'b0001;
      2: return 4'b0011;
      3: return 4'b0111;
      4: return 4'b1111;
      5: return 4'b1110;
      6: return 4'b1100;
      default: return 4'b1000;
    endcase
  endfunction

  always #4000 ref_clk = ~ref_clk;

  // Present the state at the next edge, each bit with its own skew and a metastable pick
  always @(negedge ref_clk) begin
    int bit_index;
    real at;
    real fraction;
    logic [3:0] pick;
    if (stopped == 0)
      position = position + 8.0 * ratio;
    for (bit_index = 0; bit_index < 4; bit_index++) begin
      at = position + skew * $dist_uniform(seed, -1000, 1000) / 1000.0;
      fraction = at - $floor(at);
      if (fraction < window && $dist_uniform(seed, 0, 1) == 1)
        at = at - 1.0;
      pick = johnson(at);
      div_state[bit_index] = pick[bit_index];
    end
  end

  initial begin
    void'($value$plusargs("ratio=%f", ratio));
    void'($value$plusargs("skew=%f", skew));
    void'($value$plusargs("window=%f", window));
    void'($value$plusargs("gates=%d", gates));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("stopped=%d", stopped));
    void'($value$plusargs("long=%d", long_gate));
    position = 8.0 * $dist_uniform(seed, 0, 1000) / 1000.0;
    $display("counter ratio %f skew %f window %f gates %0d long %0d", ratio, skew, window,
             gates, long_gate);
    repeat (2) @(posedge ref_clk);
    #1000 rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    for (gate_index = 0; gate_index < gates; gate_index++) begin
      #1000 start = 1'b1;
      @(posedge ref_clk);
      #1000 start = 1'b0;
      @(posedge done);
      #1000 $display("count %0d", count);
      repeat ($dist_uniform(seed, 0, 5)) @(posedge ref_clk);
    end
    $finish;
  end

endmodule
