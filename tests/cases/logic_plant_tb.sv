`timescale 1ps/1ps
// pll_logic around a behavioural oscillator, divider and detector

module logic_plant_tb;

  localparam real REFERENCE_PERIOD = 8.0e-9;
  localparam real F_HIGH = 4.35e9;
  localparam real C_COARSE = 23e-15;
  localparam real C_FINE = 55e-18;
  localparam real C_FIXED = 1.97e-12;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        early = 1'b0;
  logic [3:0]  div_state = '0;
  logic        osc_pd;
  logic [4:0]  coarse;
  logic [10:0] fine;
  logic        mon_en;
  logic [5:0]  mon_tap;
  logic        mon_decision = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        locked;

  pll_logic dut (.*);

  real scale = 1.0;
  real start_us = 0.5;
  real settle_ns = 30.0;
  real skew_ps = 200.0;
  real sigma_ps = 0.35;
  real reset_us = -1.0;
  int  cycles = 6000;
  int  seed = 1;
  int  never_start = 0;
  int  coarse_offset = 0;
  real offset_us = 0.0;
  real write_us = -1.0;
  int  write_addr = 0;
  int  write_data = 0;

  real phase = 0.0;
  real phase_start = 0.0;
  real coarse_settled = 16.0;
  real frequency;
  real now_s;
  int  cycle = 0;
  int  last_state = -1;
  int  last_coarse = -1;
  logic [23:0] last_kp_step = '0;
  logic [23:0] last_ki_step = '0;
  int  last_stage = -1;
  int  lock_cycle = -1;
  bit  running = 0;

  function automatic real tank(input real coarse_code, input real fine_code);
    return scale * F_HIGH / $sqrt(1.0 + (coarse_code * C_COARSE + fine_code * C_FINE) / C_FIXED);
  endfunction

  function automatic logic [3:0] johnson(input int index);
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

  function automatic int state_index(input real cycles_at);
    real steps;
    steps = $floor(cycles_at / 4.0);
    return int'(steps - 8.0 * $floor(steps / 8.0));
  endfunction

  always #4000 ref_clk = ~ref_clk;

  // Report state and band changes as they happen
  always @(posedge ref_clk) begin
    if (dut.state != last_state) begin
      $display("state %0d %0d", cycle, dut.state);
      last_state = dut.state;
    end
    if (coarse != last_coarse) begin
      $display("coarse %0d %0d", cycle, coarse);
      last_coarse = coarse;
    end
    if (dut.kp_step != last_kp_step || dut.ki_step != last_ki_step || dut.control.stage != last_stage) begin
      $display("steps %0d %0d %0d %0d %0d", cycle, dut.gear, dut.control.stage, dut.kp_step, dut.ki_step);
      last_kp_step = dut.kp_step;
      last_ki_step = dut.ki_step;
      last_stage = dut.control.stage;
    end
    if (locked && lock_cycle < 0) begin
      lock_cycle = cycle;
      $display("locked %0d", cycle);
    end
  end

  // Advance the oscillator one reference period and present the next edge's samples
  always @(posedge ref_clk) begin
    int bit_index;
    int sample_seed;
    real offset;
    real fb_phase;
    logic [3:0] sampled;
    logic [3:0] pick;

    // Decide early from fb at this edge, with input jitter
    fb_phase = phase + 4.0e9 * sigma_ps * 1e-12 * $dist_normal(seed, 0, 1000) / 1000.0;
    fb_phase = fb_phase - 32.0 * $floor(fb_phase / 32.0);
    #1000 early = running && fb_phase < 16.0;

    // Take the codes the logic set at this edge
    now_s = cycle * REFERENCE_PERIOD;
    running = !osc_pd && never_start == 0 && now_s >= start_us * 1e-6;
    coarse_settled = coarse + (coarse_settled - coarse) * $exp(-REFERENCE_PERIOD / (settle_ns * 1e-9));
    frequency = tank(coarse_settled + (now_s >= offset_us * 1e-6 ? coarse_offset : 0), fine);

    if (running)
      phase = phase + frequency * REFERENCE_PERIOD;

    // Sample each state bit with its own skew around the next edge
    for (bit_index = 0; bit_index < 4; bit_index++) begin
      offset = skew_ps * 1e-12 * $dist_uniform(seed, -1000, 1000) / 1000.0;
      pick = johnson(state_index(phase + (running ? frequency * offset : 0.0)));
      sampled[bit_index] = pick[bit_index];
    end
    div_state = sampled;
    cycle++;
  end

  task automatic read_all;
    int address;
    for (address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #1;
      $display("reg %0d %0d", address, reg_rdata);
    end
  endtask

  initial begin
    void'($value$plusargs("scale=%f", scale));
    void'($value$plusargs("start_us=%f", start_us));
    void'($value$plusargs("settle_ns=%f", settle_ns));
    void'($value$plusargs("skew_ps=%f", skew_ps));
    void'($value$plusargs("sigma_ps=%f", sigma_ps));
    void'($value$plusargs("reset_us=%f", reset_us));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("never_start=%d", never_start));
    void'($value$plusargs("coarse_offset=%d", coarse_offset));
    void'($value$plusargs("phase_start=%f", phase_start));
    void'($value$plusargs("offset_us=%f", offset_us));
    void'($value$plusargs("write_us=%f", write_us));
    void'($value$plusargs("write_addr=%d", write_addr));
    void'($value$plusargs("write_data=%d", write_data));
    phase = phase_start;
    $display("plant scale %f start %f us settle %f ns cycles %0d seed %0d", scale, start_us,
             settle_ns, cycles, seed);

    rst_n = 1'b0;
    #20000 rst_n = 1'b1;

    // Reset again in the middle of the sequence when asked
    if (reset_us > 0.0) begin
      #(reset_us * 1e6);
      $display("reset %0d", cycle);
      rst_n = 1'b0;
      #20000 rst_n = 1'b1;
    end
    // Write one register when asked
    if (write_us > 0.0) begin
      wait (cycle >= int'(write_us * 125.0));
      @(negedge ref_clk);
      reg_addr = write_addr[3:0];
      reg_wdata = write_data[15:0];
      reg_we = 1'b1;
      @(negedge ref_clk);
      reg_we = 1'b0;
      $display("write %0d %0d %0d", cycle, write_addr, write_data);
    end
    wait (cycle >= cycles);
    @(negedge ref_clk);
    read_all();
    $display("done %0d", cycle);
    $finish;
  end

endmodule
