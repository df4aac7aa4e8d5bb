`timescale 1ps/1ps
// Loop filter for d_cosim benches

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

  logic ref_clk, early;
  logic rst_n, preset_load, running;
  int unsigned edges;
  logic [4:0] coarse;
  logic [10:0] fine;

  int unsigned preset_coarse = PRESET_COARSE;
  int unsigned preset_integral = PRESET_INTEGRAL;
  int unsigned kp = KP;
  int unsigned ki = KI;
  int unsigned gear = GEAR;
  int unsigned hold = HOLD;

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
  end

  // The first element of a d_cosim vector is the most significant bit
  assign ref_clk = in[1];
  assign early = in[0];

  // Release reset at the first edge and load the preset on the next `hold` edges
  // The loop bench holds the codes while the oscillator and dividers settle, and the
  // last loading edge is the model's edge 0.
  initial edges = 0;
  always @(posedge ref_clk)
    if (edges <= hold)
      edges <= edges + 1;

  assign rst_n = edges != 0;
  assign preset_load = edges >= 1 && edges <= hold;
  assign running = edges > hold;

  loop_filter filter (
    .ref_clk, .rst_n, .early,
    .kp(kp[23:0]), .ki(ki[23:0]), .gear(gear[0]),
    .preset_load,
    .preset_coarse(preset_coarse[4:0]),
    .preset_integral(preset_integral[26:0]),
    .coarse, .fine, .fine_end()
  );

  // Drive the preset codes until the filter holds them, so the oscillator starts on frequency
  assign out = running ? {coarse, fine} : {preset_coarse[4:0], preset_integral[26:16]};

endmodule
