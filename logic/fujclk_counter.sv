// band counter on cclk

`timescale 1ns/1ps

module fujclk_counter #(
  parameter int Width = 10
) (
  input  logic             cclk_i,
  input  logic             rst_ni,
  input  logic             window_i,
  output logic             window_o,
  output logic [Width-1:0] count_o
);

  logic             window_sync, window_q;
  logic [Width-1:0] count_q, count_d;

  // take the lclk window into the cclk domain
  fujclk_sync u_window_sync (
    .clk_i  (cclk_i),
    .rst_ni (rst_ni),
    .d_i    (window_i),
    .q_o    (window_sync)
  );

  // count every cclk edge inside the window, saturating
  always_comb begin
    count_d = count_q;
    if (window_sync && !window_q) begin
      count_d = Width'(1);
    end else if (window_sync && count_q != {Width{1'b1}}) begin
      count_d = count_q + Width'(1);
    end
  end

  always_ff @(posedge cclk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q <= 1'b0;
      count_q  <= '0;
    end else begin
      window_q <= window_sync;
      count_q  <= count_d;
    end
  end

  assign window_o = window_q;
  assign count_o  = count_q;

endmodule
