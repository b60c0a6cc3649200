* fujclk control logic through d_cosim

.subckt ctrl_cosim ref cclk rst_n amp_ok amp_high late reg_we reg_addr0 reg_addr1 reg_addr2
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 lclk
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 lock lol
+ tail0 tail1 tail2 band0 band1 band2 band3 icp0 icp1 hold preset arm late_clr pfd_rst div_rst
+ gate_en bypass pd cal_fail vdd vss supply=1.8 image="build/logic/fujclk_ctrl.vvp"

* image is the Icarus build of logic/fujclk_ctrl_cosim.sv (make logic-image), relative to the
* directory ngspice runs in unless given whole. The bridges switch at supply/2 and drive 0 to supply.
.model ctrl_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2} input_load=1f
+ t_rise=100p t_fall=100p
.model ctrl_logic d_cosim simulation="ivlng" sim_args=[{image}] delay=10p

* inputs
ain [ref cclk rst_n amp_ok amp_high late reg_we reg_addr0 reg_addr1 reg_addr2 reg_wdata0 reg_wdata1
+ reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7] [d_ref d_cclk d_rst_n
+ d_amp_ok d_amp_high d_late d_reg_we d_reg_addr0 d_reg_addr1 d_reg_addr2 d_reg_wdata0 d_reg_wdata1
+ d_reg_wdata2 d_reg_wdata3 d_reg_wdata4 d_reg_wdata5 d_reg_wdata6 d_reg_wdata7] ctrl_in

* logic, vectors listed from the top bit down
alogic [d_reg_wdata7 d_reg_wdata6 d_reg_wdata5 d_reg_wdata4 d_reg_wdata3 d_reg_wdata2 d_reg_wdata1
+ d_reg_wdata0 d_reg_addr2 d_reg_addr1 d_reg_addr0 d_reg_we d_late d_amp_high d_amp_ok d_rst_n
+ d_cclk d_ref] [d_cal_fail d_reg_rdata7 d_reg_rdata6 d_reg_rdata5 d_reg_rdata4 d_reg_rdata3
+ d_reg_rdata2 d_reg_rdata1 d_reg_rdata0 d_pd d_bypass d_gate_en d_div_rst d_pfd_rst d_late_clr
+ d_arm d_preset d_hold d_icp1 d_icp0 d_band3 d_band2 d_band1 d_band0 d_tail2 d_tail1 d_tail0 d_lol
+ d_lock d_lclk] ctrl_logic

* outputs
aout [d_lclk d_lock d_lol d_tail0 d_tail1 d_tail2 d_band0 d_band1 d_band2 d_band3 d_icp0 d_icp1
+ d_hold d_preset d_arm d_late_clr d_pfd_rst d_div_rst d_gate_en d_bypass d_pd d_reg_rdata0
+ d_reg_rdata1 d_reg_rdata2 d_reg_rdata3 d_reg_rdata4 d_reg_rdata5 d_reg_rdata6 d_reg_rdata7
+ d_cal_fail] [lclk lock lol tail0 tail1 tail2 band0 band1 band2 band3 icp0 icp1 hold preset arm
+ late_clr pfd_rst div_rst gate_en bypass pd reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4
+ reg_rdata5 reg_rdata6 reg_rdata7 cal_fail] ctrl_out

.ends ctrl_cosim
