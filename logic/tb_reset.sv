// reset test

`timescale 1ns/1ps

module tb_reset;

  logic       ref_clk = 1'b0;
  logic       cclk = 1'b0;
  logic       rst_n;
  logic       amp_ok = 1'b0;
  logic       amp_high = 1'b0;
  logic       late = 1'b0;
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
  int         checks;

  fujclk_ctrl dut (.*);

  assign outputs = {cal_fail, reg_rdata, pd, bypass, gate_en, div_rst, pfd_rst, late_clr, arm,
                    preset, hold, icp, band, tail, lol, lock, lclk};

  // check every output bit for x or z
  task automatic check(input string label);
    for (int i = 0; i < 30; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown[i]) $display("unknown output bit %0d %s", i, label);
        unknown[i] = 1'b1;
      end
    end
    checks++;
  endtask

  always #3.2 ref_clk = ~ref_clk;
  always #6.3 cclk = ~cclk;

  initial begin
    unknown = '0;
    checks  = 0;

    // assert reset from power-up, before any clock edge
    #0.5 rst_n = 1'b0;
    #0.5 check("in reset before any clock");
    $display("reset asserted, outputs checked");

    // release reset and watch the start of the sequence
    #200 rst_n = 1'b1;
    $display("reset released at %0t ps", $time);
    repeat (400) begin
      @(negedge ref_clk);
      check("after reset");
    end

    // read every register address
    for (int address = 0; address < 8; address++) begin
      @(negedge lclk);
      reg_addr = 3'(address);
      #1 check("on a register read");
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
