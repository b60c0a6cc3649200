// control and status registers

`timescale 1ns/1ps

module fujclk_regs (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       we_i,
  input  logic [2:0] addr_i,
  input  logic [7:0] wdata_i,
  input  logic       lock_i,
  input  logic       lol_i,
  input  logic       cal_fail_i,
  input  logic       arm_i,
  input  logic [3:0] band_i,
  input  logic [2:0] tail_i,
  input  logic [3:0] state_i,
  output logic [1:0] mode_o,
  output logic [1:0] icp_o,
  output logic       recal_o,
  output logic       lol_clear_o,
  output logic [7:0] rdata_o
);

  localparam logic [2:0] AddrControl = 3'd0;
  localparam logic [2:0] AddrCommand = 3'd1;
  localparam logic [2:0] AddrStatus  = 3'd2;
  localparam logic [2:0] AddrCodes   = 3'd3;
  localparam logic [2:0] AddrState   = 3'd4;

  logic [1:0] mode_q, mode_d;
  logic [1:0] icp_q, icp_d;
  logic       recal_q, recal_d;
  logic       lol_clear_q, lol_clear_d;
  logic       unused_wdata;

  assign unused_wdata = ^wdata_i[7:4];

  // write port, commands last one cycle
  always_comb begin
    mode_d      = mode_q;
    icp_d       = icp_q;
    recal_d     = 1'b0;
    lol_clear_d = 1'b0;
    if (we_i && addr_i == AddrControl) begin
      mode_d = wdata_i[1:0];
      icp_d  = wdata_i[3:2];
    end
    if (we_i && addr_i == AddrCommand) begin
      recal_d     = wdata_i[0];
      lol_clear_d = wdata_i[1];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q      <= 2'b00;
      icp_q       <= 2'b01;
      recal_q     <= 1'b0;
      lol_clear_q <= 1'b0;
    end else begin
      mode_q      <= mode_d;
      icp_q       <= icp_d;
      recal_q     <= recal_d;
      lol_clear_q <= lol_clear_d;
    end
  end

  // read port
  always_comb begin
    unique case (addr_i)
      AddrControl: rdata_o = {4'b0, icp_q, mode_q};
      AddrStatus:  rdata_o = {4'b0, arm_i, cal_fail_i, lol_i, lock_i};
      AddrCodes:   rdata_o = {1'b0, tail_i, band_i};
      AddrState:   rdata_o = {4'b0, state_i};
      default:     rdata_o = 8'b0;
    endcase
  end

  assign mode_o      = mode_q;
  assign icp_o       = icp_q;
  assign recal_o     = recal_q;
  assign lol_clear_o = lol_clear_q;

endmodule
