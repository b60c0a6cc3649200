* logic bench: a leaking filter that no band can lock, so the timeout recounts and closes the loop one band over

.param reset_release=100n tail_works=1
.param bypass_on=1 bypass_off=1.1 pd_on=1.2 pd_off=1.3
.param loss1_cycle=1e9 loss2_cycle=2e9 loss_cycles=157
.param amp_force_on=1

.include logic_includes.spice

* a 1 kOhm leak from vtune to ground, more than the pump can hold up, so that no band locks
rleak vtune 0 1k

.control
pre_osdi fujclk_osc.osdi
pre_osdi fujclk_pfdcp.osdi
save ref_on rst_n lock lol tail0 tail1 tail2 band0 band1 band2 band3 hold preset arm pfd_rst div_rst gate_en bypass pd cal_fail amp_ok amp_high amp_high_logic amp_force late cclk vtune xanalog.zero
tran 2n 32.5u 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata logic_no_lock.txt ref_on rst_n lock lol tail0 tail1 tail2 band0 band1 band2 band3 hold preset arm pfd_rst div_rst gate_en bypass pd cal_fail amp_ok amp_high amp_high_logic amp_force late cclk vtune xanalog.zero
.endc

.end
