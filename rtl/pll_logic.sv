// PLL control logic

module pll_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic [3:0]  div_state,
  output logic        osc_pd,
  output logic [4:0]  coarse,
  output logic [10:0] fine,
  output logic        mon_en,
  output logic [5:0]  mon_tap,
  input  logic        mon_decision,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        locked
);

  localparam logic [3:0] MANUAL_STATE = 4'd11;

  logic        rst_n_sync;
  logic        decision;
  logic [1:0]  mon_sync;
  logic        mon_start;
  logic [7:0]  mon_settle;
  logic [5:0]  mon_code;
  logic        mon_done;
  logic [3:0]  advance;
  logic [9:0]  run_now;

  logic        run, manual, restart;
  logic        coarse_write, fine_write;
  logic [15:0] fraction, kp, ki, kp_kf, ki_kf, gear_factors;

  logic [3:0]  state;
  logic [1:0]  gear;
  logic        run_clear;
  logic        sequencer_load;
  logic [4:0]  sequencer_coarse;
  logic [26:0] sequencer_integral;
  logic        detector_enable, detector_acquisition, window_clear, watch_fine;
  logic        monitor_restart, monitor_busy, monitor_done;
  logic [12:0] monitor_count;
  logic        gains_write;
  logic [15:0] kp_calibrated, ki_calibrated;
  logic [12:0] kf;
  logic        cal_fail, osc_fail, lock_event, loss_event;
  logic        lock_met, run_loss, count_loss, fine_end_loss;

  logic [23:0] kp_step, ki_step;
  logic [23:0] kp_geared, ki_geared;
  logic        preset_load;
  logic [4:0]  preset_coarse;
  logic [26:0] preset_integral;
  logic [26:0] integral;
  logic        fine_end;
  logic [4:0]  written_coarse;
  logic [26:0] written_integral;

  reset_sync reset (.ref_clk, .rst_n, .rst_n_sync);

  // Capture the decision and the monitor's comparator
  always_ff @(posedge ref_clk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      decision <= 1'b0;
      mon_sync <= '0;
    end else begin
      decision <= early;
      mon_sync <= {mon_sync[0], mon_decision};
    end
  end

  state_counter counter (.ref_clk, .rst_n(rst_n_sync), .div_state, .advance);

  // Run the frequency monitor's 512-cycle gates back to back
  count_gate monitor_gate (
    .ref_clk, .rst_n(rst_n_sync), .advance,
    .start(!monitor_busy || monitor_restart), .long_gate(1'b1),
    .done(monitor_done), .busy(monitor_busy), .count(monitor_count)
  );

  run_length runs (.ref_clk, .rst_n(rst_n_sync), .clear(run_clear), .decision, .length(run_now));

  lock_detector detector (
    .ref_clk, .rst_n(rst_n_sync),
    .enable(detector_enable), .acquisition(detector_acquisition), .window_clear,
    .decision, .run_length(run_now),
    .count_done(monitor_done), .count(monitor_count),
    .fine_end, .watch_fine,
    .lock_met, .run_loss, .count_loss, .fine_end_loss
  );

  sequencer control (
    .ref_clk, .rst_n(rst_n_sync),
    .run, .manual, .restart,
    .advance, .run_length(run_now),
    .lock_met, .run_loss, .count_loss, .fine_end_loss,
    .kp_kf, .ki_kf, .kp, .ki, .kp_geared, .ki_geared,
    .state, .gear, .kp_step, .ki_step, .run_clear,
    .osc_pd,
    .preset_load(sequencer_load), .preset_coarse(sequencer_coarse),
    .preset_integral(sequencer_integral),
    .detector_enable, .detector_acquisition, .window_clear, .watch_fine,
    .monitor_restart,
    .gains_write, .kp_calibrated, .ki_calibrated, .kf,
    .locked, .cal_fail, .osc_fail, .lock_event, .loss_event
  );

  gain_stage gains (
    .ref_clk, .rst_n(rst_n_sync),
    .kp, .ki, .gear_factors,
    .kp_geared, .ki_geared
  );

  // Load the filter from the sequencer, or from register writes in manual
  assign written_coarse   = reg_wdata[4:0];
  assign written_integral = {reg_wdata[10:0], fraction};
  always_comb begin
    preset_load     = sequencer_load;
    preset_coarse   = sequencer_coarse;
    preset_integral = sequencer_integral;
    if (state == MANUAL_STATE) begin
      preset_load     = coarse_write || fine_write;
      preset_coarse   = coarse_write ? written_coarse : coarse;
      preset_integral = fine_write ? written_integral : integral;
    end
  end

  loop_filter filter (
    .ref_clk, .rst_n(rst_n_sync), .early,
    .kp_step, .ki_step,
    .preset_load, .preset_coarse, .preset_integral,
    .coarse, .fine, .fine_end, .integral
  );

  register_block registers (
    .ref_clk, .rst_n(rst_n_sync),
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .locked, .cal_fail, .fine_end, .osc_fail, .state, .gear,
    .coarse, .fine,
    .count_done(monitor_done), .count(monitor_count), .kf,
    .monitor_busy(mon_en), .monitor_done(mon_done), .monitor_tap(mon_tap),
    .monitor_code(mon_code), .monitor_decision(mon_sync[1]),
    .gains_write, .kp_calibrated, .ki_calibrated,
    .lock_event, .loss_event,
    .run, .manual, .restart,
    .monitor_start(mon_start), .monitor_settle(mon_settle),
    .coarse_write, .fine_write, .fraction,
    .kp, .ki, .kp_kf, .ki_kf, .gear_factors
  );

  monitor_search quadrature (
    .ref_clk, .rst_n(rst_n_sync),
    .start(mon_start), .settle_cycles(mon_settle), .decision(mon_sync[1]),
    .enable(mon_en), .tap(mon_tap), .result(mon_code), .done(mon_done)
  );

endmodule
