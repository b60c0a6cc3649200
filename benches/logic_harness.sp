* logic bench harness, sequencer around the behavioural loop

* The case deck sets the parameters used here. A time of 1 (second) puts an event after the run.

* supply
vsupply vdd 0 {vdd}

* reference at 156.25 MHz with 80 ps edges, stopped and restarted loss_phase into a cycle, while it is low
vref_clock ref_clock 0 pulse(0 {vdd} 1n 80p 80p 3.12n 6.4n)
vref_on ref_on 0 pwl(0 1
+ {1n + loss1_cycle * 6.4n + loss_phase} 1 {1n + loss1_cycle * 6.4n + loss_phase + 200p} 0
+ {1n + (loss1_cycle + loss_cycles) * 6.4n + loss_phase} 0 {1n + (loss1_cycle + loss_cycles) * 6.4n + loss_phase + 200p} 1
+ {1n + loss2_cycle * 6.4n + loss_phase} 1 {1n + loss2_cycle * 6.4n + loss_phase + 200p} 0
+ {1n + (loss2_cycle + loss_cycles) * 6.4n + loss_phase} 0 {1n + (loss2_cycle + loss_cycles) * 6.4n + loss_phase + 200p} 1
+ {1n + loss3_cycle * 6.4n + loss_phase} 1 {1n + loss3_cycle * 6.4n + loss_phase + 200p} 0
+ {1n + (loss3_cycle + loss_cycles) * 6.4n + loss_phase} 0 {1n + (loss3_cycle + loss_cycles) * 6.4n + loss_phase + 200p} 1
+ {1n + loss4_cycle * 6.4n + loss_phase} 1 {1n + loss4_cycle * 6.4n + loss_phase + 200p} 0
+ {1n + (loss4_cycle + loss_cycles) * 6.4n + loss_phase} 0 {1n + (loss4_cycle + loss_cycles) * 6.4n + loss_phase + 200p} 1)
bref ref_source 0 v = v(ref_clock) * v(ref_on)
rref ref_source ref 100
cref ref 0 40f

* reset, released once
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
rrst rst_source rst_n 100

* register writes, each 16 ns long: mode to address 0 at bypass_on, bypass_off, pd_on and pd_off,
* with the pump code 01 in bits 3:2, and to address 1 the recalibration command at recal_at and
* lol_clear at clear1_at and clear2_at
vwe_bypass_on we1 0 pwl(0 0 {bypass_on} 0 {bypass_on + 100p} {vdd} {bypass_on + 16n} {vdd} {bypass_on + 16.1n} 0)
vwe_bypass_off we2 0 pwl(0 0 {bypass_off} 0 {bypass_off + 100p} {vdd} {bypass_off + 16n} {vdd} {bypass_off + 16.1n} 0)
vwe_pd_on we3 0 pwl(0 0 {pd_on} 0 {pd_on + 100p} {vdd} {pd_on + 16n} {vdd} {pd_on + 16.1n} 0)
vwe_pd_off we4 0 pwl(0 0 {pd_off} 0 {pd_off + 100p} {vdd} {pd_off + 16n} {vdd} {pd_off + 16.1n} 0)
vwe_recal we5 0 pwl(0 0 {recal_at} 0 {recal_at + 100p} {vdd} {recal_at + 16n} {vdd} {recal_at + 16.1n} 0)
vwe_clear we6 0 pwl(0 0 {clear1_at} 0 {clear1_at + 100p} {vdd} {clear1_at + 16n} {vdd} {clear1_at + 16.1n} 0
+ {clear2_at} 0 {clear2_at + 100p} {vdd} {clear2_at + 16n} {vdd} {clear2_at + 16.1n} 0)
bwe we_any 0 v = max(max(max(v(we1), v(we2)), max(v(we3), v(we4))), max(v(we5), v(we6)))
rwe we_any reg_we 100

* mode bit 0 is high from bypass_on to bypass_off, bit 1 from pd_on to pd_off, so a power-down
* written in bypass writes mode 11
vbypass bypass_source 0 pwl(0 0 {bypass_on - 20n} 0 {bypass_on - 19.9n} {vdd}
+ {bypass_off - 20n} {vdd} {bypass_off - 19.9n} 0)
vrecal recal_source 0 pwl(0 0 {recal_at - 20n} 0 {recal_at - 19.9n} {vdd} {recal_at + 36n} {vdd} {recal_at + 36.1n} 0)
bwdata0 wdata0_source 0 v = max(v(bypass_source), v(recal_source))
rwdata0 wdata0_source reg_wdata0 100
vpower_down pd_source 0 pwl(0 0 {pd_on - 20n} 0 {pd_on - 19.9n} {vdd} {pd_off - 20n} {vdd} {pd_off - 19.9n} 0)
vclear clear_source 0 pwl(0 0 {clear1_at - 20n} 0 {clear1_at - 19.9n} {vdd} {clear1_at + 36n} {vdd} {clear1_at + 36.1n} 0
+ {clear2_at - 20n} 0 {clear2_at - 19.9n} {vdd} {clear2_at + 36n} {vdd} {clear2_at + 36.1n} 0)
bwdata1 wdata1_source 0 v = max(v(pd_source), v(clear_source))
rwdata1 wdata1_source reg_wdata1 100
vwdata2 reg_wdata2 0 {vdd}
vwdata3 reg_wdata3 0 0
vwdata4 reg_wdata4 0 0
vwdata5 reg_wdata5 0 0
vwdata6 reg_wdata6 0 0
vwdata7 reg_wdata7 0 0

* address 1 for the command, address 4 (the state register) from pd_off + 100n to amp_force_off
baddr0 addr0_source 0 v = max(v(recal_source), v(clear_source))
raddr0 addr0_source reg_addr0 100
vaddr1 reg_addr1 0 0
vaddr2 addr2_source 0 pwl(0 0 {pd_off + 100n} 0 {pd_off + 100.1n} {vdd}
+ {amp_force_off} {vdd} {amp_force_off + 100p} 0)
raddr2 addr2_source reg_addr2 100

* The bench can hold the model's tail inputs at 0, a tail DAC that never starts the core, or open
* them from tail_stop on, over 10 ns.
btail_dac tail_dac 0 v = tail_works * (1 - min(max((time - tail_stop) / 10n, 0), 1))
btail0 tail0_dac 0 v = v(tail0) * v(tail_dac)
btail1 tail1_dac 0 v = v(tail1) * v(tail_dac)
btail2 tail2_dac 0 v = v(tail2) * v(tail_dac)

* amp_high is forced from amp_force_on to amp_force_off while the state register reads 5 to 8,
* that is from the step after the final band decision until lock.
bstate_done amp_force 0 v = {vdd} * u(time - amp_force_on) * u(amp_force_off - time) * (
+ (1 - u(v(reg_rdata3) - {vdd / 2})) * u(v(reg_rdata2) - {vdd / 2})
+ * (1 - (1 - u(v(reg_rdata1) - {vdd / 2})) * (1 - u(v(reg_rdata0) - {vdd / 2})))
+ + u(v(reg_rdata3) - {vdd / 2}) * (1 - u(v(reg_rdata2) - {vdd / 2}))
+ * (1 - u(v(reg_rdata1) - {vdd / 2})) * (1 - u(v(reg_rdata0) - {vdd / 2})))
bamp_high amp_high_logic 0 v = max(v(amp_high), v(amp_force))

* A 1 kOhm leak from vtune to ground from leak_at, more than the pump can hold up, so that no
* band locks. It is switched in over 10 ns.
bleak vtune 0 i = v(vtune) / 1k * min(max((time - leak_at) / 10n, 0), 1)

* loop and logic
xanalog ref tail0_dac tail1_dac tail2_dac band0 band1 band2 band3 icp0 icp1 hold preset arm late_clr
+ pfd_rst div_rst pd amp_ok amp_high late fb cclk vtune vdd 0 pll_analog
xlogic ref cclk rst_n amp_ok amp_high_logic late reg_we reg_addr0 reg_addr1 reg_addr2
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 lclk
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 lock lol
+ tail0 tail1 tail2 band0 band1 band2 band3 icp0 icp1 hold preset arm late_clr pfd_rst div_rst
+ gate_en bypass pd cal_fail vdd 0 ctrl_cosim supply={vdd} image="fujclk_ctrl.vvp"

.options method=trap interp
