`timescale 1ps/1ps
// PLL logic in manual mode for d_cosim benches

module loop_cosim #(
  parameter int unsigned PRESET_COARSE = 13,
  parameter int unsigned PRESET_INTEGRAL = 72486167,
  parameter int unsigned KP = 23042,
  parameter int unsigned KI = 194,
  parameter int unsigned GEAR = 0,
  parameter int unsigned HOLD = 1
) (
  input  logic [1:0]  in,
  output logic [15:0] out
);

  localparam logic [3:0] CONTROL  = 4'd0;
  localparam logic [3:0] COARSE   = 4'd2;
  localparam logic [3:0] FINE     = 4'd3;
  localparam logic [3:0] FRACTION = 4'd4;
  localparam logic [3:0] KP_ADDR  = 4'd5;
  localparam logic [3:0] KI_ADDR  = 4'd6;
  localparam int unsigned GEAR_KP = 22;
  localparam int unsigned GEAR_KI = 40;

  logic ref_clk, early;
  logic running, preset_phase;
  int unsigned edges;
  logic [4:0] coarse;
  logic [10:0] fine;

  logic        setup_clock = 1'b0;
  logic        setup_done = 1'b0;
  logic        logic_clock;
  logic        logic_rst_n;
  logic [3:0]  setup_addr = '0;
  logic [15:0] setup_data = '0;
  logic        setup_we = 1'b0;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;

  int unsigned preset_coarse = PRESET_COARSE;
  int unsigned preset_integral = PRESET_INTEGRAL;
  int unsigned kp = KP;
  int unsigned ki = KI;
  int unsigned gear = GEAR;
  int unsigned hold = HOLD;

  // Clock the set-up writes well before the first reference edge
  task automatic setup_pulse;
    #10 setup_clock = 1'b1;
    #10 setup_clock = 1'b0;
  endtask

  task automatic setup_write(input logic [3:0] addr, input int unsigned data);
    setup_addr = addr;
    setup_data = data[15:0];
    setup_we = 1'b1;
    setup_pulse();
    setup_we = 1'b0;
  endtask

  function automatic int unsigned register_gain(input string name, input int unsigned value);
    if (value > 65535) begin
      $display("loop_cosim: %s %0d exceeds the 16-bit register, clamped to 65535", name, value);
      return 65535;
    end
    return value;
  endfunction

  // Take overrides from the deck's sim_args
  initial begin
    void'($value$plusargs("coarse=%d", preset_coarse));
    void'($value$plusargs("integral=%d", preset_integral));
    void'($value$plusargs("kp=%d", kp));
    void'($value$plusargs("ki=%d", ki));
    void'($value$plusargs("gear=%d", gear));
    void'($value$plusargs("hold=%d", hold));
    if (hold < 1)
      hold = 1;
    $display("loop_cosim: coarse %0d integral %0d kp %0d ki %0d gear %0d hold %0d",
             preset_coarse, preset_integral, kp, ki, gear, hold);

    // Manual mode runs the tracking gear, so the acquisition gear is applied to the gains here.
    if (gear != 0) begin
      kp = kp * GEAR_KP / 8;
      ki = ki * GEAR_KI / 8;
    end

    // Reset, enter manual mode, write the codes and gains
    logic_rst_n = 1'b0;
    repeat (2) setup_pulse();
    #10 logic_rst_n = 1'b1;
    repeat (3) setup_pulse();
    setup_write(CONTROL, 32'h3);
    setup_pulse();
    setup_write(FRACTION, preset_integral & 32'hFFFF);
    setup_write(COARSE, preset_coarse);
    setup_write(FINE, (preset_integral >> 16) & 32'h7FF);
    setup_write(KP_ADDR, register_gain("kp", kp));
    setup_write(KI_ADDR, register_gain("ki", ki));
    repeat (2) setup_pulse();
    setup_done = 1'b1;
  end

  // The first element of a d_cosim vector is the most significant bit
  assign ref_clk = in[1];
  assign early = in[0];

  // Write the preset integral on the next `hold` edges after the first
  // The loop bench holds the codes while the oscillator and dividers settle, and the
  // last loading edge is the model's edge 0.
  initial edges = 0;
  always @(posedge ref_clk)
    if (edges <= hold)
      edges <= edges + 1;

  assign preset_phase = edges >= 1 && edges <= hold;
  assign running = edges > hold;

  assign logic_clock = setup_done ? (ref_clk === 1'b1) : setup_clock;
  assign reg_we      = setup_done ? preset_phase : setup_we;
  assign reg_addr    = setup_done ? FINE : setup_addr;
  assign reg_wdata   = setup_done ? 16'((preset_integral >> 16) & 32'h7FF) : setup_data;

  pll_logic logic_core (
    .ref_clk(logic_clock), .rst_n(logic_rst_n), .early,
    .div_state(4'b0000),
    .osc_pd(), .coarse, .fine,
    .mon_en(), .mon_tap(), .mon_decision(1'b0),
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata(),
    .locked()
  );

  // Drive the preset codes until the filter holds them, so the oscillator starts on frequency
  assign out = running ? {coarse, fine} : {preset_coarse[4:0], preset_integral[26:16]};

endmodule
