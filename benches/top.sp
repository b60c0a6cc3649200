* fujclk whole IP from reset, loop closed in the run

.param band=8 tail=7 vtune_start=0.85 vtune_zero=0.85
.param pd_start=0 pd_release=0.1n div_release=5n gate_level=0
.param ref_lead=1n error=15p cycles=0 last_span=0.3n tune_stop=17n fall_to_rise={period/2}
.param period=6.4n edge=50p maxstep=5p
.param band0={band-2*floor(band/2)} band1={floor(band/2)-2*floor(band/4)}
.param band2={floor(band/4)-2*floor(band/8)} band3={floor(band/8)-2*floor(band/16)}
.param tail0={tail-2*floor(tail/2)} tail1={floor(tail/2)-2*floor(tail/4)} tail2={floor(tail/4)-2*floor(tail/8)}
.csparam vdd_c={vdd} period_c={period} edge_c={edge} maxstep_c={maxstep}
.csparam ref_lead_c={ref_lead} error_c={error} cycles_c={cycles} last_span_c={last_span}
.csparam tune_stop_c={tune_stop} div_release_c={div_release} fall_to_rise_c={fall_to_rise}

* supplies through the package
vdda vdda_pin 0 {vdd}
xpackage_a vdda_pin vdda package
vddd vddd_pin 0 {vdd}
xpackage_d vddd_pin vddd package
vssa vssa 0 0
vssd vssd 0 0

* coils outside the IP
xtank tank_p tank_n tank_ct tank_coil q=10
xtail tail_top tail_bot tail_coil
* Kick the tank differentially to start it, because an .ic on a tank node would fight the coil.
ikick tank_n tank_p pulse(0 3m 10p 20p 20p 100p 1)

* codes through their drivers
vband0 band0_src 0 {vdd*band0}
rband0 band0_src band0 1k
vband1 band1_src 0 {vdd*band1}
rband1 band1_src band1 1k
vband2 band2_src 0 {vdd*band2}
rband2 band2_src band2 1k
vband3 band3_src 0 {vdd*band3}
rband3 band3_src band3 1k
vtail0 tail0_src 0 {vdd*tail0}
rtail0 tail0_src tail0 1k
vtail1 tail1_src 0 {vdd*tail1}
rtail1 tail1_src tail1 1k
vtail2 tail2_src 0 {vdd*tail2}
rtail2 tail2_src tail2 1k
vicp0 icp0_src 0 {vdd}
ricp0 icp0_src icp0 1k
vicp1 icp1_src 0 0
ricp1 icp1_src icp1 1k

* controls with real edges
* The detector and the pump stay in reset and hold until the run places the reference.
vhold hold_src 0 pwl(0 {vdd} 1 {vdd})
rhold hold_src hold 1k
vpfd_rst pfd_rst_src 0 pwl(0 {vdd} 1 {vdd})
rpfd_rst pfd_rst_src pfd_rst 1k
vdiv_rst div_rst_src 0 pwl(0 {vdd} {div_release} {vdd} {div_release+edge} 0)
rdiv_rst div_rst_src div_rst 1k
vgate_en gate_en_src 0 pwl(0 0 {div_release} 0 {div_release+edge} {gate_level})
rgate_en gate_en_src gate_en 1k
vpd pd_src 0 pwl(0 {pd_start} {pd_release} {pd_start} {pd_release+edge} 0)
rpd pd_src pd 1k
vpreset preset_src 0 0
rpreset preset_src preset 1k
varm arm_src 0 0
rarm arm_src arm 1k
vlate_clr late_clr_src 0 0
rlate_clr late_clr_src late_clr 1k
vbypass bypass_src 0 0
rbypass bypass_src bypass 1k

* reference through its source impedance
vref ref_src 0 pulse(0 {vdd} {ref_lead} {edge} {edge} {period/2-edge} {period})
rref ref_src ref 100

* the IP and the loads on its flags
xdut ref clk_i0 clk_i1 clk_i2 clk_i3 clk_q0 clk_q1 clk_q2 clk_q3 clk_ib0 clk_ib1 clk_ib2 clk_ib3
+ clk_qb0 clk_qb1 clk_qb2 clk_qb3 tank_p tank_n tank_ct tail_top tail_bot band0 band1 band2 band3
+ tail0 tail1 tail2 icp0 icp1 hold preset arm late_clr pfd_rst div_rst gate_en bypass pd
+ amp_ok amp_high late fb cclk vdda vssa vddd vssd fujclk
cl_amp_ok amp_ok vssd 10f
cl_amp_high amp_high vssd 10f
cl_late late vssd 10f
cl_fb fb vssd 10f
cl_cclk cclk vssd 10f

* filter state at the start
.ic v(xdut.vtune)={vtune_start} v(xdut.xfilter.zero)={vtune_zero}

.options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5

.control
save v(ref) v(fb) v(xdut.vtune) v(xdut.xfilter.zero) v(xdut.ckp) v(vdda) v(vssa) i(vdda) i(vddd) v(clk_i0)
let half = vdd_c/2
let low = 0.2*vdd_c
let high = 0.8*vdd_c

if cycles_c < 1
  * open loop for the tuning point
  tran 1p $&tune_stop_c 0 $&maxstep_c
else
  * run open to the first fall of fb after the divider release
  let limit = div_release_c + 12e-9 + (cycles_c + 1)*period_c
  let wake = div_release_c + 0.2e-9
  stop when time > $&wake
  tran 1p $&limit 0 $&maxstep_c
  delete all
  stop when v(fb) < $&low
  resume
  delete all

  * Place the reference error after the coming rise of fb, less the reference net's own lag.
  * The rise follows the fall by fall_to_rise, which the open tune run measures on the same deck.
  meas tran fb_fall when v(fb)=$&half fall=last
  meas tran ref_seen when v(ref)=$&half rise=2
  let ref_lag = ref_seen - ref_lead_c - period_c
  let first_fb = fb_fall + fall_to_rise_c
  let ref_start = first_fb + error_c - ref_lag
  let close = first_fb - 1e-9
  let close_end = close + edge_c
  let run_end = ref_start + cycles_c*period_c + last_span_c
  let ref_width = period_c/2 - edge_c
  alter @vref[pulse] = [ 0 $&vdd_c $&ref_start $&edge_c $&edge_c $&ref_width $&period_c ]
  alter @vpfd_rst[pwl] = [ 0 $&vdd_c $&close $&vdd_c $&close_end 0 ]
  alter @vhold[pwl] = [ 0 $&vdd_c $&close $&vdd_c $&close_end 0 ]
  echo "first_fb = $&first_fb"
  echo "ref_lag = $&ref_lag"
  echo "close = $&close"
  echo "ref_start = $&ref_start"
  stop when time > $&run_end
  resume
end

wrdata top.txt v(ref) v(fb) v(xdut.vtune) v(xdut.xfilter.zero) v(xdut.ckp) v(vdda) v(vssa) i(vdda) i(vddd) v(clk_i0)
.endc
.end
