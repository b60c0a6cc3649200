* feedback and counter clock drive

.param freq=5.0e9 amp=0.3
.param t_release=1.02n t_stop=22.4n
.csparam vdd={vdd} freq={freq} t_release={t_release} t_stop={t_stop}

* supplies through the package
vsupply vddd_pin 0 {vdd}
xpackage vddd_pin vddd package
vground vssd 0 0
xdecouple vddd vssd sky130_fd_pr__cap_mim_m3_1 w=224 l=224

* tank drive
vtank_p source_p 0 sin({vdd} {amp} {freq} 0 0 0)
vtank_n source_n 0 sin({vdd} {amp} {freq} 0 0 180)
rtank_p source_p tank_p 20
rtank_n source_n tank_n 20

* controls with real edges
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

* fb, 300 um of wire to the detector flop and a logic input
cw_fb_near fb vssd 15f
rw_fb fb fb_far 270
cw_fb_far fb_far vssd 15f
xpfd fb_far vddd vddd vssd vssd vddd vddd pfd_q sky130_fd_sc_hd__dfrtp_1
xlogic_fb fb_far vssd vssd vddd vddd fb_logic sky130_fd_sc_hd__inv_1

* cclk, 300 um of wire to the root of the counter clock
cw_cclk_near cclk vssd 15f
rw_cclk cclk cclk_far 270
cw_cclk_far cclk_far vssd 15f
xlogic_cclk cclk_far vssd vssd vddd vddd cclk_root sky130_fd_sc_hd__clkinv_4

* one outgate clock input, 12 fF of gate
.subckt phase_load in vddd vssd
xn out in vssd vssd sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xp out in vddd vddd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.36 ps=13.36
.ends phase_load

* Go from a few gmin steps straight to source stepping, which is quicker at ff_1v89_m40C.
.options method=trap gminsteps=20
.control
set num_threads=1
tran 1p $&t_stop 0 4p

let half = vdd/2
let low = 0.1*vdd
let high = 0.9*vdd
foreach name t_freed t_run t_fb1 t_fb2 t_clk t_a t_b
  let $name = 0
end

* fb and cclk edges at the far end, rise and fall
foreach net fb_far cclk_far
  meas tran t_a when v($net)=$&low rise=1 from=$&t_release
  meas tran t_b when v($net)=$&high rise=1 from=$&t_a
  let rise_ps = 1e12*(t_b - t_a)
  meas tran t_a when v($net)=$&high fall=1 from=$&t_release
  meas tran t_b when v($net)=$&low fall=1 from=$&t_a
  let fall_ps = 1e12*(t_b - t_a)
  echo "rise_ps_$net = $&rise_ps"
  echo "fall_ps_$net = $&fall_ps"
end

* latency from the clk edge that captures the release to the fb rise at the detector
meas tran t_freed when v(div_rst)=$&half fall=1 from=0
meas tran t_run when v(xdiv16.run)=$&half rise=1 from=$&t_freed
meas tran t_fb1 when v(fb_far)=$&half rise=1 from=$&t_freed
meas tran t_fb2 when v(fb_far)=$&half rise=2 from=$&t_freed
let out_period = 2/freq
let t_search = t_freed - 0.45*out_period
let t_capture = t_search
let k = 1
while k <= 3
  meas tran t_clk when v(i)=$&half fall=$&k from=$&t_search
  if t_clk < t_run
    let t_capture = t_clk
  end
  let k = k + 1
end
let fb_period_ns = 1e9*(t_fb2 - t_fb1)
let latency_ps = 1e12*(t_fb1 - t_capture - 16*out_period)
echo "fb_period_ns = $&fb_period_ns"
echo "latency_ps = $&latency_ps"

* change of the fb period from one cycle to the next, which the cclk stage can cause
meas tran t_a when v(fb_far)=$&half rise=3 from=$&t_freed
let period_step_ps = 1e12*abs((t_a - t_fb2) - (t_fb2 - t_fb1))
echo "period_step_ps = $&period_step_ps"
.endc
.end
