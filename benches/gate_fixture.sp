* output gate bench fixture

* gate and lane rail through the package, metered
vsupply supply 0 {vdd}
xpackage supply vddd package
xdecap vddd vssd sky130_fd_pr__cap_mim_m3_1 w=224 l=224
vmeter vddd vgate 0
vground vssd 0 0

* divider, control and sampler rails
vdiv vdiv 0 {vdd}
vctl vctl 0 {vdd}
vsmp vsmp 0 {vdd}

* tank buffers and quadrature divider
* The deck sets the drive on tank_p_source and tank_n_source.
rtank_p tank_p_source tank_p 20
rtank_n tank_n_source tank_n 20
xbuf tank_p tank_n ckp ckn pd_div vdiv vssd vco_buf
xqdiv ckp ckn pd_div i q ib qb vdiv vssd qdiv

* div16 clock input on i, estimated
cdiv16 i vssd 5f

* 150 um of clock wire on each phase
cw_i i vssd 15f
cw_q q vssd 15f
cw_ib ib vssd 15f
cw_qb qb vssd 15f

* reference routing to the detector and the gate
rref ref_source ref 100
cw_ref ref vssd 40f

* control drivers
* Each source drives a kit inverter, so the deck's sources carry the complement.
* vco_buf and qdiv carry over 100 fF of power-down gates, so pd_div has a clkinv_8.
rgate_en gate_en_source gate_en_drive 100
xgate_en gate_en_drive vssd vssd vctl vctl gate_en sky130_fd_sc_hd__inv_1
rbypass bypass_source bypass_drive 100
xbypass bypass_drive vssd vssd vctl vctl bypass sky130_fd_sc_hd__inv_1
rrun run_source run_drive 100
xrun run_drive vssd vssd vctl vctl run sky130_fd_sc_hd__inv_1
rpd pd_source pd_drive 100
xpd pd_drive vssd vssd vctl vctl pd sky130_fd_sc_hd__inv_1
rpd_div pd_div_source pd_div_drive 100
xpd_div pd_div_drive vssd vssd vctl vctl pd_div sky130_fd_sc_hd__clkinv_8

* output gate
xgate i q ib qb ref gate_en bypass run pd oi oq oib oqb vgate vssd outgate

* 200 um of gate output wire to the lane buffer row
cw_oi oi vssd 20f
cw_oq oq vssd 20f
cw_oib oib vssd 20f
cw_oqb oqb vssd 20f

* sixteen lanes
xlane_i0 oi clk_i0 vgate vssd vsmp gate_lane
xlane_i1 oi clk_i1 vgate vssd vsmp gate_lane
xlane_i2 oi clk_i2 vgate vssd vsmp gate_lane
xlane_i3 oi clk_i3 vgate vssd vsmp gate_lane
xlane_q0 oq clk_q0 vgate vssd vsmp gate_lane
xlane_q1 oq clk_q1 vgate vssd vsmp gate_lane
xlane_q2 oq clk_q2 vgate vssd vsmp gate_lane
xlane_q3 oq clk_q3 vgate vssd vsmp gate_lane
xlane_ib0 oib clk_ib0 vgate vssd vsmp gate_lane
xlane_ib1 oib clk_ib1 vgate vssd vsmp gate_lane
xlane_ib2 oib clk_ib2 vgate vssd vsmp gate_lane
xlane_ib3 oib clk_ib3 vgate vssd vsmp gate_lane
xlane_qb0 oqb clk_qb0 vgate vssd vsmp gate_lane
xlane_qb1 oqb clk_qb1 vgate vssd vsmp gate_lane
xlane_qb2 oqb clk_qb2 vgate vssd vsmp gate_lane
xlane_qb3 oqb clk_qb3 vgate vssd vsmp gate_lane

* lane buffer with its wire branch and sampler
.subckt gate_lane in out vddd vssd vsmp
xbuf in out vddd vssd lane_buf
cwa out vssd 12.5f
rw out far 100
cwb far vssd 12.5f
xsampler far sample vsmp vssd gate_sampler
.ends gate_lane

* sampler input, clkinv_16 with its 20 fingers merged
* One device of each type, widened 5.5 % to draw the charge of clkinv_16 a cycle, saves the
* CPU of 40 devices a lane. Like the kit cell it carries no junction areas.
.subckt gate_sampler in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=21.1 l=0.15 nf=20
xn out in vss vss sky130_fd_pr__nfet_01v8 w=8.86 l=0.15 nf=20
.ends gate_sampler
