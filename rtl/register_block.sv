// Register block

// Gains are in fine LSB with 16 fractional bits. kp_kf holds Kp x Kf x 2^33 and ki_kf holds
// Ki x Kf x 2^40, so that 4.98e-6 and 4.188e-8 keep a resolution near 3e-5. Calibration then
// sets kp = kp_kf x 32 / kf and ki = ki_kf / (4 kf), kf being 2^22 x Kf.
module register_block #(
  parameter logic [15:0] KP_RESET = 16'd23602,
  parameter logic [15:0] KI_RESET = 16'd198,
  parameter logic [15:0] KP_KF_RESET = 16'd42778,
  parameter logic [15:0] KI_KF_RESET = 16'd46048,
  parameter logic [15:0] GEAR_RESET = 16'h2816
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  input  logic        locked,
  input  logic        cal_fail,
  input  logic        fine_end,
  input  logic        osc_fail,
  input  logic [3:0]  state,
  input  logic [1:0]  gear,
  input  logic [4:0]  coarse,
  input  logic [10:0] fine,
  input  logic        count_done,
  input  logic [12:0] count,
  input  logic [12:0] kf,
  input  logic        monitor_busy,
  input  logic        monitor_done,
  input  logic [5:0]  monitor_tap,
  input  logic [5:0]  monitor_code,
  input  logic        monitor_decision,
  input  logic        gains_write,
  input  logic [15:0] kp_calibrated,
  input  logic [15:0] ki_calibrated,
  input  logic        lock_event,
  input  logic        loss_event,

  output logic        run,
  output logic        manual,
  output logic        restart,
  output logic        monitor_start,
  output logic [7:0]  monitor_settle,
  output logic        coarse_write,
  output logic        fine_write,
  output logic [15:0] fraction,
  output logic [15:0] kp,
  output logic [15:0] ki,
  output logic [15:0] kp_kf,
  output logic [15:0] ki_kf,
  output logic [15:0] gear_factors
);

  localparam logic [3:0] CONTROL      = 4'd0;
  localparam logic [3:0] STATUS       = 4'd1;
  localparam logic [3:0] COARSE       = 4'd2;
  localparam logic [3:0] FINE         = 4'd3;
  localparam logic [3:0] FRACTION     = 4'd4;
  localparam logic [3:0] KP           = 4'd5;
  localparam logic [3:0] KI           = 4'd6;
  localparam logic [3:0] COUNT        = 4'd7;
  localparam logic [3:0] KF           = 4'd8;
  localparam logic [3:0] KP_KF        = 4'd9;
  localparam logic [3:0] KI_KF        = 4'd10;
  localparam logic [3:0] GEAR         = 4'd11;
  localparam logic [3:0] MONITOR      = 4'd12;
  localparam logic [3:0] LOCK_CYCLES  = 4'd13;
  localparam logic [3:0] LOSSES       = 4'd14;
  localparam logic [3:0] MONITOR_CODE = 4'd15;

  logic [12:0] count_q;
  logic [15:0] lock_cycles;
  logic        first_lock;
  logic [15:0] losses;
  logic [15:0] kf_word;

  assign kf_word = {{3{kf[12]}}, kf};

  assign coarse_write = reg_we && reg_addr == COARSE && manual;
  assign fine_write   = reg_we && reg_addr == FINE && manual;
  assign monitor_start = reg_we && reg_addr == MONITOR && reg_wdata[15];

  // Write the registers
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      run            <= 1'b1;
      manual         <= 1'b0;
      restart        <= 1'b0;
      // The monitor's low-pass sits near 5 MHz (32 ns). 64 cycles is 512 ns, which settles a
      // pole as low as 2.5 MHz from a full swing to within a tenth of a tap.
      monitor_settle <= 8'd64;
      fraction       <= '0;
      kp             <= KP_RESET;
      ki             <= KI_RESET;
      kp_kf          <= KP_KF_RESET;
      ki_kf          <= KI_KF_RESET;
      gear_factors   <= GEAR_RESET;
    end else begin
      restart <= 1'b0;
      if (gains_write && !manual) begin
        kp <= kp_calibrated;
        ki <= ki_calibrated;
      end
      if (reg_we) begin
        case (reg_addr)
          CONTROL: begin
            run            <= reg_wdata[0];
            manual         <= reg_wdata[1];
            restart        <= reg_wdata[2];
          end
          FRACTION: fraction <= reg_wdata;
          KP:       if (!gains_write || manual) kp <= reg_wdata;
          KI:       if (!gains_write || manual) ki <= reg_wdata;
          KP_KF:    kp_kf <= reg_wdata;
          KI_KF:    ki_kf <= reg_wdata;
          GEAR:     gear_factors <= reg_wdata;
          MONITOR:  monitor_settle <= reg_wdata[7:0];
          default: ;
        endcase
      end
    end
  end

  // Keep the count and the lock counters
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      count_q     <= '0;
      lock_cycles <= '0;
      first_lock  <= 1'b0;
      losses      <= '0;
    end else begin
      if (count_done)
        count_q <= count;
      if (lock_event)
        first_lock <= 1'b1;
      if (!first_lock && !lock_event && lock_cycles != 16'hFFFF)
        lock_cycles <= lock_cycles + 16'd1;
      if (loss_event && losses != 16'hFFFF)
        losses <= losses + 16'd1;
    end
  end

  // Decode the read address
  always_comb begin
    case (reg_addr)
      CONTROL:      reg_rdata = {14'd0, manual, run};
      STATUS:       reg_rdata = {6'd0, gear, state, osc_fail, fine_end, cal_fail, locked};
      COARSE:       reg_rdata = {11'd0, coarse};
      FINE:         reg_rdata = {5'd0, fine};
      FRACTION:     reg_rdata = fraction;
      KP:           reg_rdata = kp;
      KI:           reg_rdata = ki;
      COUNT:        reg_rdata = {3'd0, count_q};
      KF:           reg_rdata = kf_word;
      KP_KF:        reg_rdata = kp_kf;
      KI_KF:        reg_rdata = ki_kf;
      GEAR:         reg_rdata = gear_factors;
      MONITOR:      reg_rdata = {monitor_busy, monitor_done, 6'd0, monitor_settle};
      LOCK_CYCLES:  reg_rdata = lock_cycles;
      LOSSES:       reg_rdata = losses;
      MONITOR_CODE: reg_rdata = {monitor_decision, 1'b0, monitor_tap, 2'd0, monitor_code};
      default:      reg_rdata = 16'd0;
    endcase
  end

endmodule
