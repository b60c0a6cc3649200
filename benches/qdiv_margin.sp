* divider margin above the oscillator's top frequency

* The bench sets f_top to the oscillator's top frequency at the corner, measured by the
* oscillator deck, and runs the deck once for each ratio and swing.
.param f_top=5.4e9 ratio=1.1 swing=0.3
.param freq={ratio*f_top}
.param t_release=1n t_stop=7n
.csparam t_stop={t_stop}

* supplies through the package
vsupply vddd_pin 0 {vdd}
xpackage vddd_pin vddd package
vground vssd 0 0
xdecouple vddd vssd sky130_fd_pr__cap_mim_m3_1 w=224 l=224

* tank drive
vtank_p source_p 0 sin({vdd} {swing} {freq} 0 0 0)
vtank_n source_n 0 sin({vdd} {swing} {freq} 0 0 180)
rtank_p source_p tank_p 20
rtank_n source_n tank_n 20

* Keep power-down low from time zero, since vco_buf takes nanoseconds to rebias after it
* and qdiv rebuilds its state within one period. The clocks are held low for the operating
* point only, which spares the source stepping that qdiv's stacks at mid-supply needed at
* ff_1v89_m40C.
vpd pd_source 0 0
rpd pd_source pd 150
vdiv_rst div_rst_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+50p} 0)
rdiv_rst div_rst_source div_rst 150

* clock buffers and dividers
xbuf tank_p tank_n ckp ckn pd vddd vssd vco_buf
xqdiv ckp ckn pd i q ib qb vddd vssd qdiv
xdiv16 i div_rst pd fb cclk vddd vssd div16

* phase loads, outgate clock inputs and 150 um of wire
xload_i i vddd vssd phase_load
xload_q q vddd vssd phase_load
xload_ib ib vddd vssd phase_load
xload_qb qb vddd vssd phase_load
cw_i i vssd 15f
cw_q q vssd 15f
cw_ib ib vssd 15f
cw_qb qb vssd 15f

* fb and cclk loads
cw_fb fb vssd 30f
xpfd fb vddd vddd vssd vssd vddd vddd pfd_q sky130_fd_sc_hd__dfrtp_1
cw_cclk cclk vssd 30f
xlogic_cclk cclk vssd vssd vddd vddd cclk_root sky130_fd_sc_hd__clkinv_4

* one outgate clock input, 12 fF of gate
.subckt phase_load in vddd vssd
xn out in vssd vssd sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xp out in vddd vddd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.36 ps=13.36
.ends phase_load

.ic v(ckp)=0 v(ckn)=0
.options method=trap
.control
set num_threads=1
save i q ib qb xdiv16.c1z
tran 1p $&t_stop 0 2p
wrdata margin.txt v(i) v(q) v(ib) v(qb) v(xdiv16.c1z)
.endc
.end
