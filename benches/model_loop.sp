* model: start-up, lock, reference loss and relock with the sequencer

.param period=6.4n first=1n edge=50p release=0.2u gap_time=25.5u gap_cycles=157 stop=30u
.param gap_start={first+floor((gap_time-first)/period)*period+0.8*period}
.param gap_end={gap_start+gap_cycles*period}

vsupply vdd 0 {vdd}
vlow low 0 0

* reference through its source impedance, stopped for gap_cycles periods from gap_start
vclock clock 0 pulse(0 {vdd} {first} {edge} {edge} {period/2-edge} {period})
vgate gate 0 pwl(0 1 {gap_start} 1 {gap_start+1p} 0 {gap_end} 0 {gap_end+1p} 1)
bref ref_src 0 v = v(clock)*v(gate)
rref ref_src ref 100
cw_ref ref 0 40f

* reset released with a real edge
vrst rst_n_src 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst rst_n_src rst_n 1k

* sequencer through d_cosim, register port idle
xlogic ref cclk rst_n amp_ok amp_high late low low low low low low low low low low low low lclk
+ reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 lock lol
+ tail0 tail1 tail2 band0 band1 band2 band3 icp0 icp1 hold preset arm late_clr pfd_rst div_rst
+ gate_en bypass pd cal_fail vdd 0 ctrl_cosim supply={vdd} image="fujclk_ctrl.vvp"

* behavioural analog
xpll ref tail0 tail1 tail2 band0 band1 band2 band3 icp0 icp1 hold preset arm late_clr pfd_rst div_rst pd
+ amp_ok amp_high late fb cclk vtune vdd 0 pll_analog

.ic v(vtune)=0 v(xpll.zero)=0
* end half a step past a whole number of steps, since a run that ends on one can stop on a step too small
* The model's oscillator turns slowly enough for 200 ps steps between edges. The detector's edges
* still set their own steps, and the phase error matched a run at reltol 1e-4 and 50 ps within 0.2 ps
* once settled.
.tran 1p {stop+100p} 0 200p uic
.options method=trap reltol=1e-3 abstol=1e-12

.control
save ref fb lock pfd_rst rst_n cal_fail band0 band1 band2 band3 tail0 tail1 tail2
run
wrdata model_loop.txt ref fb lock pfd_rst rst_n cal_fail band0 band1 band2 band3 tail0 tail1 tail2
.endc
.end
