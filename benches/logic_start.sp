* logic bench: start, bypass, two reference losses, power-down and wake-up

.param reset_release=100n tail_works=1
.param bypass_on=25.5u bypass_off=26u pd_on=36u pd_off=37u
.param loss1_cycle=4140 loss2_cycle=4453 loss_cycles=157
.param amp_force_on=37.2u

.include logic_includes.spice

.control
pre_osdi fujclk_osc.osdi
pre_osdi fujclk_pfdcp.osdi
save ref_on rst_n lock lol tail0 tail1 tail2 band0 band1 band2 band3 hold preset arm pfd_rst div_rst gate_en bypass pd cal_fail amp_ok amp_high amp_high_logic amp_force late cclk vtune xanalog.zero
tran 2n 62.5u 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata logic_start.txt ref_on rst_n lock lol tail0 tail1 tail2 band0 band1 band2 band3 hold preset arm pfd_rst div_rst gate_en bypass pd cal_fail amp_ok amp_high amp_high_logic amp_force late cclk vtune xanalog.zero
.endc

.end
