// count window control on lclk

`timescale 1ns/1ps

module fujclk_meter #(
  parameter int Width = 10
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,
  input  logic             abort_i,
  input  logic [3:0]       settle_i,
  input  logic [Width-1:0] length_i,
  input  logic [Width-1:0] count_i,
  input  logic             ack_i,
  output logic             window_o,
  output logic             done_o,
  output logic             valid_o,
  output logic [Width-1:0] count_o
);

  localparam logic [Width-1:0] DrainCycles = Width'(6);
  localparam logic [Width-1:0] GapCycles   = Width'(4);

  typedef enum logic [1:0] {
    PhaseIdle,
    PhaseSettle,
    PhaseWindow,
    PhaseDrain
  } phase_e;

  phase_e           phase_q, phase_d;
  logic [Width-1:0] timer_q, timer_d;
  logic [Width-1:0] count_q, count_d;
  logic             ack_low_q, ack_low_d;
  logic             ack_rise_q, ack_rise_d;
  logic             valid_q, valid_d;
  logic             done_q, done_d;
  logic             window_q;

  always_comb begin
    phase_d    = phase_q;
    timer_d    = timer_q + Width'(1);
    count_d    = count_q;
    ack_low_d  = ack_low_q | ~ack_i;
    ack_rise_d = ack_rise_q;
    valid_d    = valid_q;
    done_d     = 1'b0;

    unique case (phase_q)
      PhaseIdle: timer_d = '0;

      PhaseSettle: begin
        if (timer_q >= Width'(settle_i) && timer_q >= GapCycles) begin
          phase_d = PhaseWindow;
          timer_d = '0;
        end
      end

      // the echo must rise inside the window, or cclk was not running
      PhaseWindow: begin
        ack_rise_d = ack_rise_q | (ack_low_q & ack_i);
        if (timer_q == length_i - Width'(1)) begin
          phase_d = PhaseDrain;
          timer_d = '0;
        end
      end

      PhaseDrain: begin
        if (timer_q == DrainCycles - Width'(1)) begin
          phase_d = PhaseIdle;
          count_d = count_i;
          valid_d = ack_rise_q;
          done_d  = 1'b1;
        end
      end

      default: phase_d = PhaseIdle;
    endcase

    // keep the window low for at least GapCycles so that cclk sees every new window start
    if (abort_i) begin
      phase_d = PhaseIdle;
    end else if (start_i) begin
      phase_d    = PhaseSettle;
      timer_d    = '0;
      ack_low_d  = 1'b0;
      ack_rise_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q    <= PhaseIdle;
      timer_q    <= '0;
      count_q    <= '0;
      ack_low_q  <= 1'b0;
      ack_rise_q <= 1'b0;
      valid_q    <= 1'b0;
      done_q     <= 1'b0;
      window_q   <= 1'b0;
    end else begin
      phase_q    <= phase_d;
      timer_q    <= timer_d;
      count_q    <= count_d;
      ack_low_q  <= ack_low_d;
      ack_rise_q <= ack_rise_d;
      valid_q    <= valid_d;
      done_q     <= done_d;
      window_q   <= (phase_d == PhaseWindow);
    end
  end

  // The window crosses into the cclk domain, so it comes straight from a flip-flop.
  assign window_o = window_q;
  assign done_o   = done_q;
  assign valid_o  = valid_q;
  assign count_o  = count_q;

endmodule
