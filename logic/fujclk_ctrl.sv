// fujclk control logic

`timescale 1ns/1ps

module fujclk_ctrl (
  input  logic       ref_clk,
  input  logic       cclk,
  input  logic       rst_n,
  input  logic       amp_ok,
  input  logic       amp_high,
  input  logic       late,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic       lclk,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       lol,
  output logic [2:0] tail,
  output logic [3:0] band,
  output logic [1:0] icp,
  output logic       hold,
  output logic       preset,
  output logic       arm,
  output logic       late_clr,
  output logic       pfd_rst,
  output logic       div_rst,
  output logic       gate_en,
  output logic       bypass,
  output logic       pd,
  output logic       cal_fail
);

  logic       ref_rst_n, lclk_rst_n, cclk_rst_n, watch_rst_n;
  logic       lclk_q;
  logic [1:0] lclk_count_q;
  logic       hold_ref_q, preset_ref_q;
  logic       amp_ok_sync, amp_high_sync, late_sync, drop_sync, ack_sync;
  logic       window, watch, ack, wd_hold, wd_drop;
  logic [9:0] count;
  logic [1:0] mode;
  logic       recal, lol_clear;
  logic       seq_hold, seq_preset, seq_lock, seq_lol, seq_arm, seq_keep, seq_pd, seq_cal_fail;
  logic       bypass_q;
  logic [3:0] state;

  // lclk divider and delayed pump release
  fujclk_reset_sync u_ref_reset (
    .clk_i  (ref_clk),
    .rst_ni (rst_n),
    .rst_no (ref_rst_n)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      lclk_q       <= 1'b0;
      hold_ref_q   <= 1'b1;
      preset_ref_q <= 1'b1;
    end else begin
      lclk_q       <= ~lclk_q;
      hold_ref_q   <= seq_hold;
      preset_ref_q <= seq_preset;
    end
  end

  // lclk reset
  fujclk_reset_sync u_lclk_reset (
    .clk_i  (lclk_q),
    .rst_ni (rst_n),
    .rst_no (lclk_rst_n)
  );

  // ref/8 toggle for the watchdog
  always_ff @(posedge lclk_q or negedge lclk_rst_n) begin
    if (!lclk_rst_n) begin
      lclk_count_q <= '0;
    end else begin
      lclk_count_q <= lclk_count_q + 2'd1;
    end
  end

  // flags into the lclk domain
  fujclk_sync u_amp_ok_sync (
    .clk_i (lclk_q), .rst_ni (lclk_rst_n), .d_i (amp_ok), .q_o (amp_ok_sync)
  );

  fujclk_sync u_amp_high_sync (
    .clk_i (lclk_q), .rst_ni (lclk_rst_n), .d_i (amp_high), .q_o (amp_high_sync)
  );

  fujclk_sync u_late_sync (
    .clk_i (lclk_q), .rst_ni (lclk_rst_n), .d_i (late), .q_o (late_sync)
  );

  fujclk_sync u_drop_sync (
    .clk_i (lclk_q), .rst_ni (lclk_rst_n), .d_i (wd_drop), .q_o (drop_sync)
  );

  fujclk_sync u_ack_sync (
    .clk_i (lclk_q), .rst_ni (lclk_rst_n), .d_i (ack), .q_o (ack_sync)
  );

  // registers and sequencer
  fujclk_regs u_regs (
    .clk_i       (lclk_q),
    .rst_ni      (lclk_rst_n),
    .we_i        (reg_we),
    .addr_i      (reg_addr),
    .wdata_i     (reg_wdata),
    .lock_i      (lock),
    .lol_i       (lol),
    .cal_fail_i  (seq_cal_fail),
    .arm_i       (seq_arm),
    .band_i      (band),
    .tail_i      (tail),
    .state_i     (state),
    .mode_o      (mode),
    .icp_o       (icp),
    .recal_o     (recal),
    .lol_clear_o (lol_clear),
    .rdata_o     (reg_rdata)
  );

  fujclk_seq u_seq (
    .clk_i       (lclk_q),
    .rst_ni      (lclk_rst_n),
    .amp_ok_i    (amp_ok_sync),
    .amp_high_i  (amp_high_sync),
    .late_i      (late_sync),
    .drop_i      (drop_sync),
    .power_down_i (mode[1]),
    .recal_i     (recal),
    .lol_clear_i (lol_clear),
    .count_i     (count),
    .ack_i       (ack_sync),
    .window_o    (window),
    .watch_o     (watch),
    .tail_o      (tail),
    .band_o      (band),
    .hold_o      (seq_hold),
    .preset_o    (seq_preset),
    .pfd_rst_o   (pfd_rst),
    .div_rst_o   (div_rst),
    .pd_o        (seq_pd),
    .lock_o      (seq_lock),
    .lol_o       (seq_lol),
    .arm_o       (seq_arm),
    .keep_o      (seq_keep),
    .cal_fail_o  (seq_cal_fail),
    .state_o     (state)
  );

  // The bypass select leaves the lclk domain for the output gate, so it is registered.
  always_ff @(posedge lclk_q or negedge lclk_rst_n) begin
    if (!lclk_rst_n) begin
      bypass_q <= 1'b0;
    end else begin
      bypass_q <= (mode == 2'b01) & ~seq_pd;
    end
  end

  // band counter and watchdog on cclk
  fujclk_reset_sync u_cclk_reset (
    .clk_i  (cclk),
    .rst_ni (rst_n),
    .rst_no (cclk_rst_n)
  );

  // The watchdog is cleared at once whenever the sequencer stops watching, because cclk
  // may be stopped (div_rst, power-down) when its flags have to go.
  fujclk_reset_sync u_watch_reset (
    .clk_i  (cclk),
    .rst_ni (rst_n & watch),
    .rst_no (watch_rst_n)
  );

  fujclk_counter u_counter (
    .cclk_i   (cclk),
    .rst_ni   (cclk_rst_n),
    .window_i (window),
    .window_o (ack),
    .count_o  (count)
  );

  fujclk_watchdog u_watchdog (
    .cclk_i   (cclk),
    .rst_ni   (watch_rst_n),
    .toggle_i (lclk_count_q[1]),
    .hold_o   (wd_hold),
    .drop_o   (wd_drop)
  );

  // outputs, with the watchdog merged in while lclk is stopped
  assign lclk     = lclk_q;
  assign hold     = hold_ref_q | wd_hold;
  assign preset   = preset_ref_q;
  assign lock     = seq_lock & ~wd_drop;
  assign lol      = seq_lol | (wd_drop & seq_keep);
  assign arm      = seq_arm;
  assign gate_en  = seq_arm;
  assign pd       = seq_pd;
  assign bypass   = bypass_q;
  assign cal_fail = seq_cal_fail;

  // clear late in the second half of the first ref period of each lclk cycle
  assign late_clr = lclk_q & ~ref_clk;

endmodule
