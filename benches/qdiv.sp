* quadrature phases from the tank to the lanes

.param freq=5.0e9 swing=0.3
.param t_wake=10p t_stop=4.4n max_step=4p
.csparam t_stop={t_stop} max_step={max_step}

* supplies through the package
vsupply vddd_pin 0 {vdd}
xpackage vddd_pin vddd package
vground vssd 0 0
xdecouple vddd vssd sky130_fd_pr__cap_mim_m3_1 w=224 l=224
vlogic vlogic 0 {vdd}

* tank drive
vtank_p source_p 0 sin({vdd} {swing} {freq} 0 0 0)
vtank_n source_n 0 sin({vdd} {swing} {freq} 0 0 180)
rtank_p source_p tank_p 20
rtank_n source_n tank_n 20

* Drive each control from a kit inverter, so the sources are the complements. The clock
* buffers run from the operating point and the gate wakes just after it. qdiv is held in
* reset there, because with the dividers running the operating point does not converge at
* ff_1v89_m40C. Starting the buffers awake skips the nanoseconds their coupling nodes take
* to rebias after power-down.
vpd pd_source 0 pwl(0 0 {t_wake} 0 {t_wake+50p} {vdd})
rpd pd_source pd_drive 100
xpd pd_drive vssd vssd vlogic vlogic pd sky130_fd_sc_hd__inv_1
vrst rst_source 0 pwl(0 0 0.1n 0 0.15n {vdd})
rrst rst_source rst_drive 100
xrst rst_drive vssd vssd vlogic vlogic rst sky130_fd_sc_hd__clkinv_8
vgate_en gate_en_source 0 0
rgate_en gate_en_source gate_en_drive 100
xgate_en gate_en_drive vssd vssd vlogic vlogic gate_en sky130_fd_sc_hd__inv_1
vbypass bypass_source 0 {vdd}
rbypass bypass_source bypass_drive 100
xbypass bypass_drive vssd vssd vlogic vlogic bypass sky130_fd_sc_hd__inv_1
vamp_ok amp_ok_source 0 0
ramp_ok amp_ok_source amp_ok_drive 100
xamp_ok amp_ok_drive vssd vssd vlogic vlogic amp_ok sky130_fd_sc_hd__inv_1

* reference, 400 um of routing to the gate
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
rref ref_source ref 100
cw_ref ref vssd 40f

* clock buffers and dividers
xbuf tank_p tank_n ckp ckn pd_buf vddd vssd vco_buf
xqdiv ckp ckn rst i q ib qb vddd vssd qdiv
xdiv16 i vddd vssd div16_input
cw_i i vssd 15f
cw_q q vssd 15f
cw_ib ib vssd 15f
cw_qb qb vssd 15f

* output gate, 200 um of wire on each output to the lane buffer row
xgate i q ib qb ref gate_en bypass amp_ok pd oi oq oib oqb vddd vssd outgate
cw_oi oi vssd 20f
cw_oq oq vssd 20f
cw_oib oib vssd 20f
cw_oqb oqb vssd 20f

* Each lane sampler is a clkinv_16 with its 20 fingers merged into one device of each type,
* widened 5.5 % to draw the same charge a cycle. Like the kit cell it has no junction areas.
.subckt sampler in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=21.1 l=0.15 nf=20
xn out in vss vss sky130_fd_pr__nfet_01v8 w=8.86 l=0.15 nf=20
.ends sampler

* one lane clock: buffer, 25 fF wire branch and sampler
.subckt lane in out vddd vssd
xbuf in out vddd vssd lane_buf
cwa out vssd 12.5f
rw out far 100
cwb far vssd 12.5f
xsmp far vddd vssd sampler
.ends lane

* lane buffers, four phases by four lanes
xlane_i0 oi clk_i0 vddd vssd lane
xlane_i1 oi clk_i1 vddd vssd lane
xlane_i2 oi clk_i2 vddd vssd lane
xlane_i3 oi clk_i3 vddd vssd lane
xlane_q0 oq clk_q0 vddd vssd lane
xlane_q1 oq clk_q1 vddd vssd lane
xlane_q2 oq clk_q2 vddd vssd lane
xlane_q3 oq clk_q3 vddd vssd lane
xlane_ib0 oib clk_ib0 vddd vssd lane
xlane_ib1 oib clk_ib1 vddd vssd lane
xlane_ib2 oib clk_ib2 vddd vssd lane
xlane_ib3 oib clk_ib3 vddd vssd lane
xlane_qb0 oqb clk_qb0 vddd vssd lane
xlane_qb1 oqb clk_qb1 vddd vssd lane
xlane_qb2 oqb clk_qb2 vddd vssd lane
xlane_qb3 oqb clk_qb3 vddd vssd lane

* Hold the clocks low for the operating point only. With the buffers awake and qdiv's
* stacks at mid-supply it needed source stepping at ff_1v89_m40C.
.ic v(ckp)=0 v(ckn)=0

* Place the parts below last, so that a mismatch sample draws the same values for every
* device above as it did before they were added.

* buffer power-down, held low
vpd_buf pd_buf_source 0 {vdd}
rpd_buf pd_buf_source pd_buf_drive 100
xpd_buf pd_buf_drive vssd vssd vlogic vlogic pd_buf sky130_fd_sc_hd__inv_1

* The decoupling block holds vddd with 300 pF. With 100 pF alone the bond wire rang for
* nanoseconds after the lanes started, and the spacing moved by about 1 ps with it.
xdecouple2 vddd vssd sky130_fd_pr__cap_mim_m3_1 w=224 l=224
xdecouple3 vddd vssd sky130_fd_pr__cap_mim_m3_1 w=224 l=224

* Go from a few gmin steps straight to source stepping. At ff_1v89_m40C the default
* dynamic gmin stepping fails first, and that costs 15 s of CPU.
.options method=trap gminsteps=20
.control
set num_threads=1
save ckp ckn i q ib qb clk_i0 clk_i1 clk_i2 clk_i3 clk_q0 clk_q1 clk_q2 clk_q3 clk_ib0 clk_ib1 clk_ib2 clk_ib3 clk_qb0 clk_qb1 clk_qb2 clk_qb3
tran 1p $&t_stop 0 $&max_step
wrdata phases.txt v(ckp) v(ckn) v(i) v(q) v(ib) v(qb)
wrdata lanes.txt v(clk_i0) v(clk_i1) v(clk_i2) v(clk_i3) v(clk_q0) v(clk_q1) v(clk_q2) v(clk_q3) v(clk_ib0) v(clk_ib1) v(clk_ib2) v(clk_ib3) v(clk_qb0) v(clk_qb1) v(clk_qb2) v(clk_qb3)
.endc
.end
