// start-up and lock sequencer

`timescale 1ns/1ps

module fujclk_seq (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       amp_ok_i,
  input  logic       amp_high_i,
  input  logic       late_i,
  input  logic       drop_i,
  input  logic       power_down_i,
  input  logic       recal_i,
  input  logic       lol_clear_i,
  input  logic [9:0] count_i,
  input  logic       ack_i,
  output logic       window_o,
  output logic       watch_o,
  output logic [2:0] tail_o,
  output logic [3:0] band_o,
  output logic       hold_o,
  output logic       preset_o,
  output logic       pfd_rst_o,
  output logic       div_rst_o,
  output logic       pd_o,
  output logic       lock_o,
  output logic       lol_o,
  output logic       arm_o,
  output logic       keep_o,
  output logic       cal_fail_o,
  output logic [3:0] state_o
);

  // times in lclk cycles of 12.8 ns
  localparam logic [9:0] BiasCycles   = 10'd40;
  localparam logic [9:0] StepCycles   = 10'd16;
  localparam logic [3:0] BandSettle   = 4'd8;
  localparam logic [3:0] LockSettle   = 4'd4;
  localparam logic [9:0] CloseCycles  = 10'd4;
  localparam logic [9:0] GateCycles   = 10'd4;
  localparam logic [9:0] LockTimeout  = 10'd768;
  localparam logic [2:0] LateLimit    = 3'd4;

  // count windows, whose target counts equal their lengths at 5.0 GHz
  localparam logic [9:0] CoarseWindow = 10'd64;
  localparam logic [9:0] FineWindow   = 10'd400;
  localparam logic [9:0] LockWindow   = 10'd256;
  localparam logic [9:0] LockSpan     = 10'd1;
  localparam logic [9:0] HoldSpan     = 10'd2;

  localparam logic [3:0] MidBand = 4'd8;
  localparam logic [2:0] TopTail = 3'd7;

  typedef enum logic [3:0] {
    StBias      = 4'd0,
    StRamp      = 4'd1,
    StTrim      = 4'd2,
    StSearch    = 4'd3,
    StFine      = 4'd4,
    StAmpCheck  = 4'd5,
    StClose     = 4'd6,
    StLockWait  = 4'd7,
    StLocked    = 4'd8,
    StRecount   = 4'd9,
    StGateOff   = 4'd10,
    StPowerDown = 4'd11,
    StFail      = 4'd12
  } state_e;

  typedef enum logic [1:0] {
    StopPowerDown = 2'd0,
    StopRestart   = 2'd1,
    StopFail      = 2'd2
  } stop_e;

  state_e     state_q, state_d;
  logic [9:0] timer_q, timer_d;
  logic [9:0] timeout_q, timeout_d;
  logic [2:0] tail_q, tail_d;
  logic [2:0] tail_min_q, tail_min_d;
  logic [3:0] band_q, band_d;
  logic [1:0] bit_q, bit_d;
  logic       second_q, second_d;
  logic [9:0] first_count_q, first_count_d;
  logic [3:0] first_band_q, first_band_d;
  logic       retry_q, retry_d;
  logic       amp_fell_q, amp_fell_d;
  logic [2:0] late_run_q, late_run_d;
  logic       hold_q, hold_d;
  logic       preset_q, preset_d;
  logic       pfd_rst_q, pfd_rst_d;
  logic       div_rst_q, div_rst_d;
  logic       pd_q, pd_d;
  logic       lock_q, lock_d;
  logic       lol_q, lol_d;
  logic       arm_q, arm_d;
  logic       cal_fail_q, cal_fail_d;
  logic       watch_q, watch_d;
  logic       keep_q, keep_d;
  stop_e      stop_q, stop_d;
  logic       calibrate, fail;

  logic       meter_start, meter_abort, meter_done, meter_valid;
  logic [3:0] meter_settle;
  logic [9:0] meter_length, meter_count;
  logic       watched, loss, restart;
  logic       void_count;
  logic [3:0] base_band;
  logic        below_target;
  logic [9:0]  distance_new, distance_first, band_step;
  logic        first_below_q, first_below_d;
  logic        same_side;
  logic [1:0]  jump;

  fujclk_meter u_meter (
    .clk_i    (clk_i),
    .rst_ni   (rst_ni),
    .start_i  (meter_start),
    .abort_i  (meter_abort),
    .settle_i (meter_settle),
    .length_i (meter_length),
    .count_i  (count_i),
    .ack_i    (ack_i),
    .window_o (window_o),
    .done_o   (meter_done),
    .valid_o  (meter_valid),
    .count_o  (meter_count)
  );

  // count error against a target
  function automatic logic [9:0] distance(logic [9:0] count, logic [9:0] target);
    return (count >= target) ? count - target : target - count;
  endfunction

  assign below_target   = meter_count < FineWindow;
  assign distance_new   = distance(meter_count, FineWindow);
  assign distance_first = distance(first_count_q, FineWindow);
  assign band_step      = distance(meter_count, first_count_q);
  assign same_side      = below_target == first_below_q;

  // bands still to go, rounded: the remaining error over the step, capped at two
  always_comb begin
    jump = 2'd0;
    if (band_step != '0 && {1'b0, distance_new, 1'b0} >= 12'(band_step) * 12'd3) begin
      jump = 2'd2;
    end else if (band_step != '0 && {distance_new, 1'b0} >= {1'b0, band_step}) begin
      jump = 2'd1;
    end
  end
  assign void_count     = amp_fell_q | ~meter_valid;

  // a reference loss is acted on only where the watchdog has been running
  assign watched = (state_q == StSearch) | (state_q == StFine) | (state_q == StAmpCheck) |
                   (state_q == StLockWait) | (state_q == StLocked) | (state_q == StRecount);
  assign loss    = watched & watch_q & drop_i;
  assign restart = ~power_down_i & (recal_i | (loss & ~keep_q));

  always_comb begin
    state_d       = state_q;
    timer_d       = timer_q + 10'd1;
    timeout_d     = timeout_q;
    tail_d        = tail_q;
    tail_min_d    = tail_min_q;
    band_d        = band_q;
    bit_d         = bit_q;
    second_d      = second_q;
    first_count_d = first_count_q;
    first_below_d = first_below_q;
    first_band_d  = first_band_q;
    retry_d       = retry_q;
    amp_fell_d    = amp_fell_q | (window_o & ~amp_ok_i);
    late_run_d    = late_run_q;
    hold_d        = hold_q;
    preset_d      = preset_q;
    pfd_rst_d     = pfd_rst_q;
    div_rst_d     = div_rst_q;
    pd_d          = pd_q;
    lock_d        = lock_q;
    lol_d         = lol_q & ~lol_clear_i;
    arm_d         = arm_q;
    cal_fail_d    = cal_fail_q;
    watch_d       = watch_q;
    stop_d        = stop_q;
    calibrate     = 1'b0;
    fail          = 1'b0;
    meter_start   = 1'b0;
    meter_abort   = 1'b0;
    meter_settle  = BandSettle;
    meter_length  = CoarseWindow;
    base_band     = band_q;

    unique case (state_q)
      // bias settles with the oscillator off, vtune preset and the dividers in reset
      StBias: begin
        if (timer_q == BiasCycles - 10'd1) begin
          state_d   = StRamp;
          timer_d   = '0;
          tail_d    = 3'd1;
          div_rst_d = 1'b0;
        end
      end

      // raise the tail code until the oscillator starts
      StRamp: begin
        if (timer_q == StepCycles - 10'd1) begin
          timer_d = '0;
          if (amp_ok_i) begin
            tail_min_d = tail_q;
            if (amp_high_i || tail_q == TopTail) begin
              state_d     = StSearch;
              band_d      = MidBand;
              bit_d       = 2'd3;
              watch_d     = 1'b1;
              amp_fell_d  = 1'b0;
              meter_start = 1'b1;
            end else begin
              state_d = StTrim;
              tail_d  = tail_q + 3'd1;
            end
          end else if (tail_q == TopTail) begin
            fail = 1'b1;
          end else begin
            tail_d = tail_q + 3'd1;
          end
        end
      end

      // raise to amp_high, then step back one
      StTrim: begin
        if (timer_q == StepCycles - 10'd1) begin
          timer_d = '0;
          if (amp_high_i || tail_q == TopTail) begin
            if (amp_high_i) begin
              tail_d = tail_q - 3'd1;
            end
            state_d     = StSearch;
            band_d      = MidBand;
            bit_d       = 2'd3;
            watch_d     = 1'b1;
            amp_fell_d  = 1'b0;
            meter_start = 1'b1;
          end else begin
            tail_d = tail_q + 3'd1;
          end
        end
      end

      // Binary search of band bits 3 to 1 on short windows. A higher code is a lower frequency.
      StSearch: begin
        if (meter_done) begin
          amp_fell_d = 1'b0;
          if (void_count) begin
            if (tail_q == TopTail) begin
              fail = 1'b1;
            end else begin
              tail_d      = tail_q + 3'd1;
              meter_start = 1'b1;
            end
          end else begin
            if (meter_count < CoarseWindow) begin
              base_band[bit_q] = 1'b0;
            end
            if (bit_q == 2'd1) begin
              state_d      = StFine;
              second_d     = 1'b0;
              band_d       = {base_band[3:1], 1'b1};
              meter_start  = 1'b1;
              meter_length = FineWindow;
            end else begin
              bit_d                 = bit_q - 2'd1;
              band_d                = base_band;
              band_d[bit_q - 2'd1]  = 1'b1;
              meter_start           = 1'b1;
            end
          end
        end
      end

      // Count the odd code and its neighbour across the target, and keep the nearer. When both
      // counts fall on the same side, the coarse search was one band off near the target, so
      // the band steps on by the remaining error over the measured step, at most two bands.
      StFine: begin
        meter_length = FineWindow;
        if (meter_done) begin
          amp_fell_d = 1'b0;
          if (void_count) begin
            if (tail_q == TopTail) begin
              fail = 1'b1;
            end else begin
              tail_d      = tail_q + 3'd1;
              meter_start = 1'b1;
            end
          end else if (!second_q) begin
            first_count_d = meter_count;
            first_below_d = below_target;
            first_band_d  = band_q;
            if (!below_target && band_q == 4'd15) begin
              state_d = StAmpCheck;
              timer_d = '0;
            end else begin
              second_d    = 1'b1;
              band_d      = below_target ? band_q - 4'd1 : band_q + 4'd1;
              meter_start = 1'b1;
            end
          end else begin
            if (distance_new >= distance_first) begin
              band_d = first_band_q;
            end else if (same_side) begin
              band_d = band_q + 4'(jump);
              if (below_target) begin
                band_d = (band_q >= 4'(jump)) ? band_q - 4'(jump) : 4'd0;
              end else if (band_q > 4'd15 - 4'(jump)) begin
                band_d = 4'd15;
              end
            end
            state_d = StAmpCheck;
            timer_d = '0;
          end
        end
      end

      // step back one code on amp_high, without a recount
      StAmpCheck: begin
        if (timer_q == 10'(BandSettle)) begin
          if (amp_high_i && tail_q > tail_min_q) begin
            tail_d = tail_q - 3'd1;
          end
          state_d   = StClose;
          timer_d   = '0;
          hold_d    = 1'b1;
          preset_d  = 1'b1;
          pfd_rst_d = 1'b1;
          div_rst_d = 1'b1;
        end
      end

      // Release div_rst on an lclk edge with the detector in reset. hold and preset pass through
      // reference flip-flops, so the pump follows one reference period later.
      StClose: begin
        watch_d = 1'b0;
        if (timer_q >= CloseCycles - 10'd1 && !drop_i) begin
          state_d     = StLockWait;
          timeout_d   = '0;
          div_rst_d   = 1'b0;
          pfd_rst_d   = 1'b0;
          hold_d      = 1'b0;
          preset_d    = 1'b0;
          watch_d     = 1'b1;
          late_run_d  = '0;
          meter_start = 1'b1;
        end
      end

      // lock needs a full window with the right count and no late pulse
      StLockWait: begin
        meter_settle = LockSettle;
        meter_length = LockWindow;
        timeout_d    = timeout_q + 10'd1;
        if (timeout_q == LockTimeout) begin
          if (retry_q) begin
            fail = 1'b1;
          end else begin
            state_d      = StRecount;
            retry_d      = 1'b1;
            meter_start  = 1'b1;
            meter_length = FineWindow;
          end
        end else if (late_i) begin
          meter_start = 1'b1;
        end else if (meter_done) begin
          if (meter_valid && distance(meter_count, LockWindow) <= LockSpan) begin
            state_d    = StLocked;
            lock_d     = 1'b1;
            arm_d      = 1'b1;
            retry_d    = 1'b0;
            late_run_d = '0;
          end
          meter_start = 1'b1;
        end
      end

      // watch for loss of lock
      StLocked: begin
        meter_settle = LockSettle;
        meter_length = LockWindow;
        late_run_d   = late_i ? late_run_q + 3'd1 : '0;
        if (meter_done) begin
          meter_start = 1'b1;
        end
        if ((late_i && late_run_q == LateLimit - 3'd1) ||
            (meter_done && (!meter_valid || distance(meter_count, LockWindow) > HoldSpan))) begin
          state_d     = StLockWait;
          timeout_d   = '0;
          lock_d      = 1'b0;
          lol_d       = 1'b1;
          meter_start = 1'b1;
        end
      end

      // count with the loop closed and step one band toward the target
      StRecount: begin
        meter_length = FineWindow;
        if (meter_done) begin
          if (!meter_valid ||
              (!below_target && band_q == 4'd15) || (below_target && band_q == 4'd0)) begin
            fail = 1'b1;
          end else begin
            band_d    = below_target ? band_q - 4'd1 : band_q + 4'd1;
            state_d   = StClose;
            timer_d   = '0;
            hold_d    = 1'b1;
            preset_d  = 1'b1;
            pfd_rst_d = 1'b1;
            div_rst_d = 1'b1;
          end
        end
      end

      // close the lane gates first, the oscillator stops four cycles later
      StGateOff: begin
        if (timer_q == GateCycles - 10'd1) begin
          if (stop_q == StopPowerDown || power_down_i) begin
            state_d   = StPowerDown;
            tail_d    = '0;
            pd_d      = 1'b1;
            hold_d    = 1'b1;
            preset_d  = 1'b0;
            pfd_rst_d = 1'b1;
            div_rst_d = 1'b1;
          end else if (stop_q == StopFail) begin
            fail = 1'b1;
          end else begin
            calibrate = 1'b1;
          end
        end
      end

      StPowerDown: timer_d = '0;

      StFail: timer_d = '0;

      default: state_d = StBias;
    endcase

    // A loss once the loop has closed on its codes realigns the divider and relocks from them.
    // Only a loss during the search voids the calibration.
    if (loss && keep_q) begin
      state_d     = StClose;
      timer_d     = '0;
      lock_d      = 1'b0;
      lol_d       = 1'b1;
      hold_d      = 1'b1;
      pfd_rst_d   = 1'b1;
      div_rst_d   = 1'b1;
      meter_abort = 1'b1;
    end

    // restart on request, on a loss during the search, or on wake-up
    if ((restart && state_q != StGateOff) || (state_q == StPowerDown && !power_down_i)) begin
      calibrate = 1'b1;
    end

    // stop with the lane gates open: close them and wait
    if ((calibrate || fail) && arm_q) begin
      state_d     = StGateOff;
      timer_d     = '0;
      stop_d      = StopFail;
      if (calibrate) begin
        stop_d = StopRestart;
      end
      lock_d      = 1'b0;
      arm_d       = 1'b0;
      watch_d     = 1'b0;
      meter_abort = 1'b1;
      calibrate   = 1'b0;
      fail        = 1'b0;
    end

    // calibration failure
    if (fail) begin
      state_d     = StFail;
      cal_fail_d  = 1'b1;
      tail_d      = '0;
      hold_d      = 1'b1;
      preset_d    = 1'b1;
      pfd_rst_d   = 1'b1;
      lock_d      = 1'b0;
      arm_d       = 1'b0;
      watch_d     = 1'b0;
      meter_abort = 1'b1;
    end

    // new calibration
    if (calibrate) begin
      state_d     = StBias;
      timer_d     = '0;
      tail_d      = '0;
      band_d      = MidBand;
      retry_d     = 1'b0;
      hold_d      = 1'b1;
      preset_d    = 1'b1;
      pfd_rst_d   = 1'b1;
      div_rst_d   = 1'b1;
      pd_d        = 1'b0;
      lock_d      = 1'b0;
      arm_d       = 1'b0;
      cal_fail_d  = 1'b0;
      watch_d     = 1'b0;
      meter_abort = 1'b1;
    end

    // power-down wins over everything
    if (power_down_i && state_q != StGateOff && state_q != StPowerDown) begin
      state_d     = StGateOff;
      timer_d     = '0;
      stop_d      = StopPowerDown;
      lock_d      = 1'b0;
      arm_d       = 1'b0;
      watch_d     = 1'b0;
      meter_abort = 1'b1;
    end

    keep_d = arm_d | (state_d == StLockWait);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StBias;
      timer_q       <= '0;
      timeout_q     <= '0;
      tail_q        <= '0;
      tail_min_q    <= 3'd1;
      band_q        <= MidBand;
      bit_q         <= 2'd3;
      second_q      <= 1'b0;
      first_count_q <= '0;
      first_below_q <= 1'b0;
      first_band_q  <= MidBand;
      retry_q       <= 1'b0;
      amp_fell_q    <= 1'b0;
      late_run_q    <= '0;
      hold_q        <= 1'b1;
      preset_q      <= 1'b1;
      pfd_rst_q     <= 1'b1;
      div_rst_q     <= 1'b1;
      pd_q          <= 1'b0;
      lock_q        <= 1'b0;
      lol_q         <= 1'b0;
      arm_q         <= 1'b0;
      cal_fail_q    <= 1'b0;
      watch_q       <= 1'b0;
      keep_q        <= 1'b0;
      stop_q        <= StopPowerDown;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      timeout_q     <= timeout_d;
      tail_q        <= tail_d;
      tail_min_q    <= tail_min_d;
      band_q        <= band_d;
      bit_q         <= bit_d;
      second_q      <= second_d;
      first_count_q <= first_count_d;
      first_below_q <= first_below_d;
      first_band_q  <= first_band_d;
      retry_q       <= retry_d;
      amp_fell_q    <= amp_fell_d;
      late_run_q    <= late_run_d;
      hold_q        <= hold_d;
      preset_q      <= preset_d;
      pfd_rst_q     <= pfd_rst_d;
      div_rst_q     <= div_rst_d;
      pd_q          <= pd_d;
      lock_q        <= lock_d;
      lol_q         <= lol_d;
      arm_q         <= arm_d;
      cal_fail_q    <= cal_fail_d;
      watch_q       <= watch_d;
      keep_q        <= keep_d;
      stop_q        <= stop_d;
    end
  end

  assign watch_o    = watch_q;
  assign tail_o     = tail_q;
  assign band_o     = band_q;
  assign hold_o     = hold_q;
  assign preset_o   = preset_q;
  assign pfd_rst_o  = pfd_rst_q;
  assign div_rst_o  = div_rst_q;
  assign pd_o       = pd_q;
  assign lock_o     = lock_q;
  assign lol_o      = lol_q;
  assign arm_o      = arm_q;
  assign keep_o     = keep_q;
  assign cal_fail_o = cal_fail_q;
  assign state_o    = state_q;

endmodule
