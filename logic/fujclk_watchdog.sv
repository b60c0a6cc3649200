// reference watchdog on cclk

`timescale 1ns/1ps

module fujclk_watchdog #(
  parameter int StaleLimit = 4,
  parameter int FlushCycles = 3
) (
  input  logic cclk_i,
  input  logic rst_ni,
  input  logic toggle_i,
  output logic hold_o,
  output logic drop_o
);

  logic       toggle_sync, toggle_q;
  logic [1:0] flush_q, flush_d;
  logic       running;
  logic [2:0] stale_q, stale_d;
  logic       hold_q, hold_d;
  logic       drop_q, drop_d;

  // sample the ref/8 toggle through two flip-flops
  fujclk_sync u_toggle_sync (
    .clk_i  (cclk_i),
    .rst_ni (rst_ni),
    .d_i    (toggle_i),
    .q_o    (toggle_sync)
  );

  // Start the stale count three cycles after reset release, when the synchroniser and toggle_q
  // hold sampled values. Waiting for a first toggle would leave the watchdog blind to a reference
  // that stops just before it is enabled.
  assign running = (flush_q == 2'(FlushCycles));

  always_comb begin
    flush_d = running ? flush_q : flush_q + 2'd1;
    stale_d = stale_q;
    if (toggle_sync != toggle_q) begin
      stale_d = '0;
    end else if (running && stale_q != 3'(StaleLimit)) begin
      stale_d = stale_q + 3'd1;
    end
    hold_d = hold_q | (stale_q == 3'(StaleLimit));
    drop_d = drop_q | hold_q;
  end

  always_ff @(posedge cclk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      toggle_q <= 1'b0;
      flush_q  <= '0;
      stale_q  <= '0;
      hold_q   <= 1'b0;
      drop_q   <= 1'b0;
    end else begin
      toggle_q <= toggle_sync;
      flush_q  <= flush_d;
      stale_q  <= stale_d;
      hold_q   <= hold_d;
      drop_q   <= drop_d;
    end
  end

  assign hold_o = hold_q;
  assign drop_o = drop_q;

endmodule
