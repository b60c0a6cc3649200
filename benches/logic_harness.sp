* logic bench harness, sequencer around the behavioural loop

* The case deck sets the parameters used here. Its register writes must come in the order
* bypass_on, bypass_off, pd_on, pd_off.

* supply
vsupply vdd 0 {vdd}

* reference at 156.25 MHz with 80 ps edges, stopped and restarted while it is low
vref_clock ref_clock 0 pulse(0 {vdd} 1n 80p 80p 3.12n 6.4n)
vref_on ref_on 0 pwl(0 1
+ {1n + loss1_cycle * 6.4n + 4.8n} 1 {1n + loss1_cycle * 6.4n + 5n} 0
+ {1n + (loss1_cycle + loss_cycles) * 6.4n + 4.8n} 0 {1n + (loss1_cycle + loss_cycles) * 6.4n + 5n} 1
+ {1n + loss2_cycle * 6.4n + 4.8n} 1 {1n + loss2_cycle * 6.4n + 5n} 0
+ {1n + (loss2_cycle + loss_cycles) * 6.4n + 4.8n} 0 {1n + (loss2_cycle + loss_cycles) * 6.4n + 5n} 1)
bref ref_source 0 v = v(ref_clock) * v(ref_on)
rref ref_source ref 100
cref ref 0 40f

* reset, released once
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
rrst rst_source rst_n 100

* register writes to address 0, mode in bits 1:0 and pump code 01 in bits 3:2
vwe we_source 0 pwl(0 0
+ {bypass_on} 0 {bypass_on + 100p} {vdd} {bypass_on + 16n} {vdd} {bypass_on + 16.1n} 0
+ {bypass_off} 0 {bypass_off + 100p} {vdd} {bypass_off + 16n} {vdd} {bypass_off + 16.1n} 0
+ {pd_on} 0 {pd_on + 100p} {vdd} {pd_on + 16n} {vdd} {pd_on + 16.1n} 0
+ {pd_off} 0 {pd_off + 100p} {vdd} {pd_off + 16n} {vdd} {pd_off + 16.1n} 0)
rwe we_source reg_we 100
vbypass bypass_source 0 pwl(0 0 {bypass_on - 20n} 0 {bypass_on - 19.9n} {vdd}
+ {bypass_off - 20n} {vdd} {bypass_off - 19.9n} 0)
rbypass bypass_source reg_wdata0 100
vpower_down pd_source 0 pwl(0 0 {pd_on - 20n} 0 {pd_on - 19.9n} {vdd} {pd_off - 20n} {vdd} {pd_off - 19.9n} 0)
rpower_down pd_source reg_wdata1 100
vwdata2 reg_wdata2 0 {vdd}
vwdata3 reg_wdata3 0 0
vwdata4 reg_wdata4 0 0
vwdata5 reg_wdata5 0 0
vwdata6 reg_wdata6 0 0
vwdata7 reg_wdata7 0 0
vaddr0 reg_addr0 0 0
vaddr1 reg_addr1 0 0

* read the state register (address 4) once the wake-up write is done
vaddr2 addr2_source 0 pwl(0 0 {pd_off + 100n} 0 {pd_off + 100.1n} {vdd})
raddr2 addr2_source reg_addr2 100

* The bench can hold the model's tail inputs at 0, a tail DAC that never starts the core.
btail0 tail0_dac 0 v = v(tail0) * tail_works
btail1 tail1_dac 0 v = v(tail1) * tail_works
btail2 tail2_dac 0 v = v(tail2) * tail_works

* amp_high is forced from amp_force_on while the state register reads 5 to 8, that is from
* the step after the final band decision until lock.
bstate_done amp_force 0 v = {vdd} * u(time - amp_force_on) * (
+ (1 - u(v(reg_rdata3) - {vdd / 2})) * u(v(reg_rdata2) - {vdd / 2})
+ * (1 - (1 - u(v(reg_rdata1) - {vdd / 2})) * (1 - u(v(reg_rdata0) - {vdd / 2})))
+ + u(v(reg_rdata3) - {vdd / 2}) * (1 - u(v(reg_rdata2) - {vdd / 2}))
+ * (1 - u(v(reg_rdata1) - {vdd / 2})) * (1 - u(v(reg_rdata0) - {vdd / 2})))
bamp_high amp_high_logic 0 v = max(v(amp_high), v(amp_force))

* loop and logic
xanalog ref tail0_dac tail1_dac tail2_dac band0 band1 band2 band3 icp0 icp1 hold preset arm late_clr
+ pfd_rst div_rst pd amp_ok amp_high late fb cclk vtune vdd 0 pll_analog
xlogic ref cclk rst_n amp_ok amp_high_logic late reg_we reg_addr0 reg_addr1 reg_addr2
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 lclk
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 lock lol
+ tail0 tail1 tail2 band0 band1 band2 band3 icp0 icp1 hold preset arm late_clr pfd_rst div_rst
+ gate_en bypass pd cal_fail vdd 0 ctrl_cosim supply={vdd} image="fujclk_ctrl.vvp"

.options method=trap interp
