* logic bench: a leaking filter that no band can lock, so the timeout recounts, closes the loop one band over and then fails

* The oscillator is stopped 0.5 us after the second close. The sequencer sees a loop that does not
* lock either way, and without the detector's pulses the second timeout costs a third of the CPU.

.param reset_release=100n tail_works=1 tail_stop=31.7u
.param bypass_on=1 bypass_off=1.1 pd_on=1.2 pd_off=1.3
.param loss1_cycle=1e9 loss2_cycle=2e9 loss3_cycle=3e9 loss4_cycle=4e9 loss_cycles=157 loss_phase=4.8n
.param amp_force_on=1.4 amp_force_off=1.5 recal_at=1.6 clear1_at=1.7 clear2_at=1.8 leak_at=0

.include logic_includes.spice

.control
pre_osdi fujclk_osc.osdi
pre_osdi fujclk_pfdcp.osdi
save ref_on rst_n lock lol tail0 tail1 tail2 band0 band1 band2 band3 hold preset arm pfd_rst div_rst gate_en bypass pd cal_fail amp_ok amp_high amp_high_logic amp_force late cclk vtune xanalog.zero
tran 2n 41.2u 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata logic_no_lock.txt ref_on rst_n lock lol tail0 tail1 tail2 band0 band1 band2 band3 hold preset arm pfd_rst div_rst gate_en bypass pd cal_fail amp_ok amp_high amp_high_logic amp_force late cclk vtune xanalog.zero
.endc

.end
