// reset test

`timescale 1ns/1ps

module tb_reset;

  logic       ref_clk = 1'b0;
  logic       cclk = 1'b0;
  logic       rst_n;
  logic       amp_ok, amp_high;
  logic       late;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

  logic       lclk, lock, lol, hold, preset, arm, late_clr, pfd_rst, div_rst;
  logic       gate_en, bypass, pd, cal_fail;
  logic [7:0] reg_rdata;
  logic [2:0] tail;
  logic [3:0] band;
  logic [1:0] icp;
  logic [29:0] outputs;
  logic [29:0] unknown;

  logic       ref_on = 1'b1;
  real        vtune = 0.85;
  real        frequency = 5.0e9;
  int         checks;
  logic [16:0] wrong;

  fujclk_ctrl dut (.*);

  assign outputs = {cal_fail, reg_rdata, pd, bypass, gate_en, div_rst, pfd_rst, late_clr, arm,
                    preset, hold, icp, band, tail, lol, lock, lclk};

  // idealised oscillator: band 0 is the highest, 53 MHz a band, 270 MHz/V
  assign amp_ok   = (tail >= 3'd2) && !pd;
  assign amp_high = (tail >= 3'd5) && !pd;
  assign late     = !hold && !pfd_rst && ((frequency > 5.01e9) || (frequency < 4.99e9) || !ref_on);

  always #3.2 if (ref_on) ref_clk = ~ref_clk;

  always #10 begin
    if (preset) begin
      vtune = 0.85;
    end else if (!hold) begin
      vtune = vtune + 0.02 * (5.0e9 - frequency) / 270e6;
    end
    frequency = 5.35e9 - 53.3e6 * band + 270e6 * (vtune - 0.85);
  end

  always begin
    if (amp_ok && !div_rst && !pd) begin
      #(32.0e9 / frequency) cclk = ~cclk;
    end else begin
      #1 cclk = cclk;
    end
  end

  // check every output bit for x or z
  task automatic check_known(input string label);
    for (int i = 0; i < 30; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown[i]) $display("unknown output bit %0d %s", i, label);
        unknown[i] = 1'b1;
      end
    end
    checks++;
  endtask

  // compare one output with its reset value
  task automatic expect_value(input int index, input string name, input logic [7:0] value,
                              input logic [7:0] reset_value, input string label);
    if (value !== reset_value) begin
      $display("wrong %s = %b %s, %b expected", name, value, label, reset_value);
      wrong[index] = 1'b1;
    end
  endtask

  // check every output against its reset value
  task automatic check_reset(input string label);
    expect_value(0, "hold", 8'(hold), 8'd1, label);
    expect_value(1, "preset", 8'(preset), 8'd1, label);
    expect_value(2, "pfd_rst", 8'(pfd_rst), 8'd1, label);
    expect_value(3, "div_rst", 8'(div_rst), 8'd1, label);
    expect_value(4, "tail", 8'(tail), 8'd0, label);
    expect_value(5, "band", 8'(band), 8'd8, label);
    expect_value(6, "icp", 8'(icp), 8'd1, label);
    expect_value(7, "arm", 8'(arm), 8'd0, label);
    expect_value(8, "gate_en", 8'(gate_en), 8'd0, label);
    expect_value(9, "lock", 8'(lock), 8'd0, label);
    expect_value(10, "lol", 8'(lol), 8'd0, label);
    expect_value(11, "pd", 8'(pd), 8'd0, label);
    expect_value(12, "bypass", 8'(bypass), 8'd0, label);
    expect_value(13, "cal_fail", 8'(cal_fail), 8'd0, label);
    expect_value(14, "lclk", 8'(lclk), 8'd0, label);
    expect_value(15, "late_clr", 8'(late_clr), 8'd0, label);
    expect_value(16, "reg_rdata", reg_rdata, 8'h04, label);
    check_known(label);
  endtask

  initial begin
    unknown = '0;
    wrong   = '0;
    checks  = 0;

    // assert reset from power-up, before any clock edge
    #0.5 rst_n = 1'b0;
    #0.5 check_reset("in reset before any clock");
    #100 check_reset("in reset with the clocks running");
    $display("reset asserted, outputs checked");

    // release reset and watch the start of the sequence
    #100 rst_n = 1'b1;
    $display("reset released at %0t ps", $time);
    repeat (400) begin
      @(negedge ref_clk);
      check_known("after reset");
    end

    // read every register address
    for (int address = 0; address < 8; address++) begin
      @(negedge lclk);
      reg_addr = 3'(address);
      #1 check_known("on a register read");
    end
    @(negedge lclk) reg_addr = 3'd0;

    // lock, then stop the reference
    fork
      wait (lock === 1'b1);
      #30_000;
    join_any
    disable fork;
    if (lock !== 1'b1) begin
      $display("wrong lock: no lock within 30 us of the first reset");
      wrong[9] = 1'b1;
    end
    $display("locked at %.2f us, band %0d, tail %0d", $realtime / 1000.0, band, tail);
    #200 ref_on = 1'b0;
    $display("reference stopped at %.2f us", $realtime / 1000.0);

    // second reset pulse with the reference stopped
    #300 rst_n = 1'b0;
    #20 check_reset("in a reset given in lock with the reference stopped");
    #100 check_reset("100 ns into that reset");
    rst_n = 1'b1;
    #200 check_reset("after that reset, the reference still stopped");
    $display("second reset given and released with the reference stopped, outputs checked");

    // the sequence starts again with the reference
    ref_on = 1'b1;
    repeat (400) begin
      @(negedge ref_clk);
      check_known("after the reference returned");
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("wrong_outputs = %0d", $countones(wrong));
    $finish;
  end

endmodule
