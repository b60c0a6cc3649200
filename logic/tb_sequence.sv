// sequence test on an idealised oscillator

`timescale 1ns/1ps

module tb_sequence;

  logic       ref_clk = 1'b0;
  logic       cclk = 1'b0;
  logic       rst_n;
  logic       amp_ok, amp_high, late;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

  logic       lclk, lock, lol, hold, preset, arm, late_clr, pfd_rst, div_rst;
  logic       gate_en, bypass, pd, cal_fail;
  logic [7:0] reg_rdata;
  logic [2:0] tail;
  logic [3:0] band;
  logic [1:0] icp;

  logic       ref_on = 1'b1;
  int         start_code = 2;
  int         broken_band = -1;
  int         broken_next = -1;
  int         failures = 0;
  real        vtune = 0.85;
  real        frequency;
  realtime    gate_closed = 0.0;
  logic [3:0] held_band;

  fujclk_ctrl dut (.*);

  // band 0 is the highest, 53 MHz a band, 270 MHz/V; broken bands run 300 MHz fast once the loop is closed
  function automatic real oscillator(input logic [3:0] code, input real volts);
    return 5.35e9 - 53.3e6 * code + 270e6 * (volts - 0.85) + (((code == broken_band || code == broken_next) && !hold) ? 300e6 : 0.0);
  endfunction

  assign amp_ok   = (tail >= start_code) && !pd;
  assign amp_high = (tail >= start_code + 3) && !pd;

  always #3.2 if (ref_on) ref_clk = ~ref_clk;

  // closed loop settles toward 5.0 GHz inside the tuning window
  always #10 begin
    if (preset) begin
      vtune = 0.85;
    end else if (!hold) begin
      vtune = vtune + 0.02 * (5.0e9 - oscillator(band, vtune)) / 270e6;
      if (vtune > 1.3) vtune = 1.3;
      if (vtune < 0.4) vtune = 0.4;
    end
    frequency = oscillator(band, vtune);
  end

  assign late = !hold && !pfd_rst && ((frequency > 5.01e9) || (frequency < 4.99e9) || !ref_on);

  always begin
    if (amp_ok && !div_rst && !pd) begin
      #(32.0e9 / frequency) cclk = ~cclk;
    end else begin
      #1 cclk = cclk;
    end
  end

  // check that the lane gates close four lclk cycles before any stop of the oscillator
  always @(negedge gate_en) gate_closed = $realtime;

  always @(tail) begin
    if (rst_n === 1'b1 && tail == 3'd0 && (gate_en !== 1'b0 || $realtime - gate_closed < 51.0)) begin
      failures++;
      $display("FAIL at %.2f us: tail code 0 %.1f ns after gate_en fell", $realtime / 1000.0,
               $realtime - gate_closed);
    end
  end

  task automatic expect_true(input logic condition, input string label);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %.2f us: %s", $realtime / 1000.0, label);
    end else begin
      $display("ok at %.2f us: %s", $realtime / 1000.0, label);
    end
  endtask

  initial begin
    frequency = oscillator(4'd8, 0.85);
    #0.5 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    // normal start
    wait (lock === 1'b1 || cal_fail === 1'b1);
    $display("lock at %.2f us, band %0d, tail %0d, vtune %.3f V", $realtime / 1000.0, band, tail, vtune);
    expect_true(lock && !cal_fail && band == 4'd7 && tail == 3'd4, "lock on band 7 at tail 4");
    expect_true($time < 25_100_000, "lock within 25 us");
    #200;
    expect_true(gate_en && arm, "gates open and arm set after lock");

    // reference loss of 1 us in lock
    ref_on = 1'b0;
    #300;
    expect_true(hold && !lock && lol && arm && gate_en, "hold, lol and arm during the loss");
    #700 ref_on = 1'b1;
    wait (lock === 1'b1);
    $display("relock at %.2f us, vtune %.3f V", $realtime / 1000.0, vtune);
    expect_true(band == 4'd7 && lol, "relock on the held band, lol kept");

    // power-down and wake-up
    @(negedge lclk) begin reg_we = 1'b1; reg_addr = 3'd0; reg_wdata = 8'b0000_0110; end
    @(negedge lclk) reg_we = 1'b0;
    #30;
    expect_true(!gate_en && !pd, "gates closed before power-down");
    #60;
    expect_true(pd && tail == 3'd0 && hold, "power-down after four cycles");
    @(negedge lclk) begin reg_we = 1'b1; reg_wdata = 8'b0000_0100; end
    @(negedge lclk) reg_we = 1'b0;

    // reference loss 10 ns after the wake-up calibration closes the loop
    @(negedge pfd_rst);
    held_band = band;
    #10 ref_on = 1'b0;
    $display("reference stopped 10 ns after the first close at %.2f us", $realtime / 1000.0);
    #300;
    expect_true(hold && !lock && lol && !gate_en, "hold and lol during a loss just after the first close");
    #700 ref_on = 1'b1;

    // Stop the reference 40 ns after each relock's close and one lclk cycle later each time, so
    // that the ref/8 toggle freezes at each of its four phases.
    for (int delay = 40; delay < 92; delay += 13) begin
      @(negedge pfd_rst);
      #(delay) ref_on = 1'b0;
      $display("reference stopped %0d ns after the relock's close at %.2f us", delay, $realtime / 1000.0);
      #300;
      expect_true(hold && !lock && lol && !gate_en, "hold and lol during a loss just after the relock's close");
      #700 ref_on = 1'b1;
    end
    wait (lock === 1'b1);
    $display("wake-up lock at %.2f us", $realtime / 1000.0);
    expect_true(gate_en && band == held_band && tail != 3'd0, "lock from the held codes after both losses");

    // a band that cannot lock: timeout, recount with the loop closed, one band lower in frequency
    broken_band = 7;
    @(negedge lclk) begin reg_we = 1'b1; reg_addr = 3'd1; reg_wdata = 8'b0000_0001; end
    @(negedge lclk) reg_we = 1'b0;
    #100;
    expect_true(!lock && !gate_en && !arm, "new calibration clears lock, gates and arm");

    // reference loss 36 ns after this calibration's close, the other phase of the toggle
    @(negedge pfd_rst);
    #36 ref_on = 1'b0;
    $display("reference stopped 36 ns after the first close at %.2f us", $realtime / 1000.0);
    #300;
    expect_true(hold && !lock && lol && !gate_en, "hold and lol during a loss just after the first close");
    #700 ref_on = 1'b1;
    wait (lock === 1'b1 || cal_fail === 1'b1);
    $display("lock after the recount at %.2f us, band %0d", $realtime / 1000.0, band);
    expect_true(lock && band == 4'd8, "recount steps to band 8 and locks");

    // the locked band and the next one break: lock is lost, and the second timeout is a
    // calibration failure with the gates open
    broken_band = 8;
    broken_next = 9;
    wait (cal_fail === 1'b1);
    $display("second timeout ends at %.2f us, band %0d", $realtime / 1000.0, band);
    #20;
    expect_true(cal_fail && !lock && !gate_en && tail == 3'd0 && hold, "second timeout fails the calibration");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200_000;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
