* logic bench: start, bypass, losses in lock and just after a close, power-down, a loss before lock and a recalibration

.param reset_release=100n tail_works=1 tail_stop=1
.param bypass_on=19.55u bypass_off=19.85u pd_on=25.95u pd_off=26.45u
.param loss1_cycle=3140 loss2_cycle=3316 loss3_cycle=4507 loss4_cycle=7144 loss_cycles=157 loss_phase=3.6n
.param amp_force_on=26.6u amp_force_off=50.5u recal_at=50.55u clear1_at=21.16u clear2_at=26.2u leak_at=1

.include logic_includes.spice

.control
pre_osdi fujclk_osc.osdi
pre_osdi fujclk_pfdcp.osdi
save ref_on rst_n lock lol tail0 tail1 tail2 band0 band1 band2 band3 hold preset arm pfd_rst div_rst gate_en bypass pd cal_fail amp_ok amp_high amp_high_logic amp_force late cclk vtune xanalog.zero
tran 2n 50.8u 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata logic_start.txt ref_on rst_n lock lol tail0 tail1 tail2 band0 band1 band2 band3 hold preset arm pfd_rst div_rst gate_en bypass pd cal_fail amp_ok amp_high amp_high_logic amp_force late cclk vtune xanalog.zero
.endc

.end
