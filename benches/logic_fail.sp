* logic bench: calibration failure with a tail DAC that never starts the core, then bypass and a power-down written in bypass

.param reset_release=100n tail_works=0 tail_stop=1
.param bypass_on=3u bypass_off=3.6u pd_on=3.3u pd_off=3.9u
.param loss1_cycle=1e9 loss2_cycle=2e9 loss3_cycle=3e9 loss4_cycle=4e9 loss_cycles=157 loss_phase=4.8n
.param amp_force_on=1 amp_force_off=2 recal_at=1 clear1_at=1.1 clear2_at=1.2 leak_at=1

.include logic_includes.spice

.control
pre_osdi fujclk_osc.osdi
pre_osdi fujclk_pfdcp.osdi
save ref_on rst_n lock lol tail0 tail1 tail2 band0 band1 band2 band3 hold preset arm pfd_rst div_rst gate_en bypass pd cal_fail amp_ok amp_high amp_high_logic amp_force late cclk vtune xanalog.zero
tran 2n 4.5u 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata logic_fail.txt ref_on rst_n lock lol tail0 tail1 tail2 band0 band1 band2 band3 hold preset arm pfd_rst div_rst gate_en bypass pd cal_fail amp_ok amp_high amp_high_logic amp_force late cclk vtune xanalog.zero
.endc

.end
