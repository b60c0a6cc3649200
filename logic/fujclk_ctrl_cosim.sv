// fujclk control logic for d_cosim

`timescale 1ns/1ps

module fujclk_ctrl_cosim (
  input  logic [17:0] in_vec,
  output logic [29:0] out_vec
);

  fujclk_ctrl u_ctrl (
    .ref_clk   (in_vec[0]),
    .cclk      (in_vec[1]),
    .rst_n     (in_vec[2]),
    .amp_ok    (in_vec[3]),
    .amp_high  (in_vec[4]),
    .late      (in_vec[5]),
    .reg_we    (in_vec[6]),
    .reg_addr  (in_vec[9:7]),
    .reg_wdata (in_vec[17:10]),
    .lclk      (out_vec[0]),
    .lock      (out_vec[1]),
    .lol       (out_vec[2]),
    .tail      (out_vec[5:3]),
    .band      (out_vec[9:6]),
    .icp       (out_vec[11:10]),
    .hold      (out_vec[12]),
    .preset    (out_vec[13]),
    .arm       (out_vec[14]),
    .late_clr  (out_vec[15]),
    .pfd_rst   (out_vec[16]),
    .div_rst   (out_vec[17]),
    .gate_en   (out_vec[18]),
    .bypass    (out_vec[19]),
    .pd        (out_vec[20]),
    .reg_rdata (out_vec[28:21]),
    .cal_fail  (out_vec[29])
  );

endmodule
