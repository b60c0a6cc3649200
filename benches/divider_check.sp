* divider chain from a tank-like drive

* The stress rate is 1.1 times the highest oscillator frequency of the corner (5.155, 5.38 and
* 5.56 GHz at ss, tt and ff in the divider bench), which the deck takes from the supply unless
* f_top is given. A configuration that runs a corner of its own sets f_top from its vco bench.
.param f_top={vdd < 1.75 ? 5.155e9 : (vdd < 1.85 ? 5.38e9 : 5.56e9)}
.param fnom=5.0e9 fstress={1.1*f_top}
.param freq=fnom amp=0.3
.param t_reset=2n t_release=5.02n t_settle=6n t_stop=20.5n
.csparam vdd={vdd} fnom={fnom} fstress={fstress} f_top={f_top}
.csparam t_release={t_release} t_settle={t_settle} t_stop={t_stop}

* supplies through the package
.include $ROOT/benches/package.spice
vsupply vddd_pin 0 {vdd}
xpackage vddd_pin vddd package
vground vssd 0 0
xdecouple vddd vssd sky130_fd_pr__cap_mim_m3_1 w=224 l=224

* meter each block's supply
vmeter_buf vddd vddd_buf 0
vmeter_qdiv vddd vddd_qdiv 0
vmeter_div16 vddd vddd_div16 0

* tank drive, differential around vdd
vtank_p source_p 0 dc {vdd} ac 1 sin({vdd} {amp} {freq} 0 0 0)
vtank_n source_n 0 dc {vdd} sin({vdd} {amp} {freq} 0 0 180)
rtank_p source_p tank_p 50
rtank_n source_n tank_n 50

* control inputs with real edges
vpd pd_source 0 0
rpd pd_source pd 150
vrst rst_source 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+50p} 0)
rrst rst_source rst 150
vdiv_rst div_rst_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+50p} 0)
rdiv_rst div_rst_source div_rst 150

xbuf tank_p tank_n ckp ckn pd vddd_buf vssd vco_buf
xqdiv ckp ckn rst i q ib qb vddd_qdiv vssd qdiv
xdiv16 i div_rst pd fb cclk vddd_div16 vssd div16

* Stand-in for the logic on fb and cclk, about 10 fF of gate each
.subckt gate_load in vddd vssd
xn out in vssd vssd sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp out in vddd vddd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
.ends gate_load

* Stand-in for one outgate clock input, 12 fF of gate measured as charge per edge
.subckt phase_load in vddd vssd
xn out in vssd vssd sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xp out in vddd vddd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.36 ps=13.36
.ends phase_load

* loads
xload_i i vddd vssd phase_load
xload_q q vddd vssd phase_load
xload_ib ib vddd vssd phase_load
xload_qb qb vddd vssd phase_load
* 150 um of clock wire on each phase, estimated
cw_i i vssd 15f
cw_q q vssd 15f
cw_ib ib vssd 15f
cw_qb qb vssd 15f
xload_fb fb vddd vssd gate_load
xload_cclk cclk vddd vssd gate_load
xpfd fb vddd vddd vssd vssd vddd vddd pfd_q sky130_fd_sc_hd__dfrtp_1

.options method=trap
.control
set num_threads=1

* input capacitance per side at the bias point
ac lin 1 5e9 5e9
let cin_ff = 1e15*abs(imag(i(vtank_p)/v(tank_p)))/(2*pi*5e9)
echo "cin_ff = $&cin_ff"

* nominal drive, then 1.1 times the top frequency at the trimmed and the amp_ok swing
set margin = 1.1
foreach pass 0 1 2
  set drive = $&fstress
  if $pass = 0
    set drive = $&fnom
    set tag = ""
    alterparam amp=0.3
  end
  if $pass = 1
    set tag = "_stress"
    alterparam amp=0.3
  end
  if $pass = 2
    set tag = "_stress_low"
    alterparam amp=0.15
  end
  echo "drive at $drive Hz"
  alterparam freq=$drive
  reset
  tran 1p $&t_stop 0 4p
  let f = $drive
  let vco_half = 0.5/f
  let out_period = 2/f
  let half = vdd/2
  let high = 0.8*vdd
  let low = 0.2*vdd

* Count rising edges after the settling time. Every phase must make one a divider period and
* the first div16 stage one every two, within one edge, or no figure below means anything.
  let steps = length(time)
  let later = time[1,steps-1] gt t_settle
  let divided = 1
  foreach node i q ib qb
    let level = v($node) gt half
    let rises = (level[1,steps-1] - level[0,steps-2]) gt 0.5
    let counted = mean(rises*later)*length(rises)
    if abs(counted - (t_stop - t_settle)/out_period) > 1
      let divided = 0
    end
  end
  let level = v(xdiv16.c1z) gt half
  let rises = (level[1,steps-1] - level[0,steps-2]) gt 0.5
  let counted = mean(rises*later)*length(rises)
  if abs(counted - (t_stop - t_settle)/(2*out_period)) > 1
    let divided = 0
  end
  echo "divides$tag = $&divided"
  if divided = 0
    set margin = 0
  end
  if divided = 1

* start every measured time at zero, so a missing edge gives a failing figure and no
* undefined vector
  foreach name ckp_peak ckp_floor phase_high phase_low t_rise t_fall t_first t_i t_q t_ib t_qb t_next t_edge t_sample t_up t_down t_freed t_run t_fb1 t_fb2 t_cclk t_clk
    let $name = 0
  end
  let t_last = 1

* duty cycle of ckp over ten cycles
  let k = 1
  let high_time = 0
  while k <= 10
    meas tran t_rise when v(ckp)=$&half rise=$&k from=$&t_settle
    meas tran t_fall when v(ckp)=$&half fall=1 from=$&t_rise
    let high_time = high_time + t_fall - t_rise
    let k = k + 1
  end
  meas tran t_first when v(ckp)=$&half rise=1 from=$&t_settle
  meas tran t_last when v(ckp)=$&half rise=11 from=$&t_settle
  let duty_pct = 100*high_time/(t_last - t_first)
  echo "duty_pct$tag = $&duty_pct"

* clock peak against the local supply, for the gate oxide of the qdiv clock inputs
  meas tran ckp_peak max v(ckp) from=$&t_settle to=$&t_stop
  meas tran ckp_floor min v(ckp) from=$&t_settle to=$&t_stop
  echo "ckp_peak_v$tag = $&ckp_peak"
  echo "ckp_floor_v$tag = $&ckp_floor"

* duty cycle and swing of each phase over four output periods
  foreach phase i q ib qb
    let k = 1
    let high_time = 0
    while k <= 4
      meas tran t_rise when v($phase)=$&half rise=$&k from=$&t_settle
      meas tran t_fall when v($phase)=$&half fall=1 from=$&t_rise
      let high_time = high_time + t_fall - t_rise
      let k = k + 1
    end
    meas tran t_first when v($phase)=$&half rise=1 from=$&t_settle
    meas tran t_last when v($phase)=$&half rise=5 from=$&t_settle
    let phase_duty = 100*high_time/(t_last - t_first)
    meas tran phase_high max v($phase) from=$&t_settle to=$&t_stop
    meas tran phase_low min v($phase) from=$&t_settle to=$&t_stop
    echo "duty_pct_$phase$tag = $&phase_duty"
    echo "high_v_$phase$tag = $&phase_high"
    echo "low_v_$phase$tag = $&phase_low"
  end

* spacing by label over four output periods, each edge taken after the one before
  let k = 1
  let s_iq = 0
  let s_qib = 0
  let s_ibqb = 0
  let s_qbi = 0
  while k <= 4
    meas tran t_i when v(i)=$&half rise=$&k from=$&t_settle
    meas tran t_q when v(q)=$&half rise=1 from=$&t_i
    meas tran t_ib when v(ib)=$&half rise=1 from=$&t_q
    meas tran t_qb when v(qb)=$&half rise=1 from=$&t_ib
    meas tran t_next when v(i)=$&half rise=1 from=$&t_qb
    let s_iq = s_iq + t_q - t_i
    let s_qib = s_qib + t_ib - t_q
    let s_ibqb = s_ibqb + t_qb - t_ib
    let s_qbi = s_qbi + t_next - t_qb
    let k = k + 1
  end
  let quarter = out_period/4
  let iq_i_q_ps = 1e12*(s_iq/4 - quarter)
  let iq_q_ib_ps = 1e12*(s_qib/4 - quarter)
  let iq_ib_qb_ps = 1e12*(s_ibqb/4 - quarter)
  let iq_qb_i_ps = 1e12*(s_qbi/4 - quarter)
  let iq_error_ps = max(max(abs(iq_i_q_ps), abs(iq_q_ib_ps)), max(abs(iq_ib_qb_ps), abs(iq_qb_i_ps)))
  echo "iq_i_q_ps$tag = $&iq_i_q_ps"
  echo "iq_q_ib_ps$tag = $&iq_q_ib_ps"
  echo "iq_ib_qb_ps$tag = $&iq_ib_qb_ps"
  echo "iq_qb_i_ps$tag = $&iq_qb_i_ps"
  echo "iq_error_ps$tag = $&iq_error_ps"

* half-period paths: from a clock edge until the sampled Z node has made 80 % of its swing,
* plus the skew to the next edge of the other clock
  let worst = 0
  foreach group 1 2
    if $group = 1
      set own = ckp
      set other = ckn
      set nodes = ( apz anz )
    else
      set own = ckn
      set other = ckp
      set nodes = ( bpz bnz )
    end
    foreach node $nodes
      let k = 1
      while k <= 4
        meas tran t_edge when v($own)=$&half rise=$&k from=$&t_settle
        meas tran t_sample when v($other)=$&half rise=1 from=$&t_edge
        meas tran t_up when v(xqdiv.$node)=$&high cross=1 from=$&t_edge
        meas tran t_down when v(xqdiv.$node)=$&low cross=1 from=$&t_edge
        let settled = max(t_up, t_down) - t_edge + vco_half - (t_sample - t_edge)
        let worst = max(worst, settled)
        let k = k + 1
      end
    end
  end
  let a_to_b_ps = 1e12*worst
  let a_to_b = worst/vco_half
  echo "a_to_b_ps$tag = $&a_to_b_ps"
  echo "a_to_b$tag = $&a_to_b"

* feedback clock: from the falling clk edge that captures the release (the last one
* before the retimed release rises) to the first fb rise, 16 clk periods and the ripple
  meas tran t_freed when v(div_rst)=$&half fall=1 from=0
  meas tran t_run when v(xdiv16.run)=$&half rise=1 from=$&t_freed
  meas tran t_fb1 when v(fb)=$&half rise=1 from=$&t_freed
  meas tran t_fb2 when v(fb)=$&half rise=2 from=$&t_freed
  meas tran t_cclk when v(cclk)=$&half rise=1 from=$&t_fb1
  let k = 1
  let t_search = t_freed - 0.45*out_period
  let t_capture = t_search
  while k <= 3
    meas tran t_clk when v(i)=$&half fall=$&k from=$&t_search
    if t_clk < t_run
      let t_capture = t_clk
    end
    let k = k + 1
  end
  let fb_period_ns = 1e9*(t_fb2 - t_fb1)
  let fb_lag_cycles = (t_fb1 - t_capture)/out_period
  let fb_ripple_ps = 1e12*(t_fb1 - t_capture - 16*out_period)
  let cclk_after_fb_ps = 1e12*(t_cclk - t_fb2)
  echo "fb_period_ns$tag = $&fb_period_ns"
  echo "fb_lag_cycles$tag = $&fb_lag_cycles"
  echo "fb_ripple_ps$tag = $&fb_ripple_ps"
  echo "cclk_after_fb_ps$tag = $&cclk_after_fb_ps"

* power of each block after the bias settles
  meas tran i_buf avg i(vmeter_buf) from=$&t_settle to=$&t_stop
  meas tran i_qdiv avg i(vmeter_qdiv) from=$&t_settle to=$&t_stop
  meas tran i_div16 avg i(vmeter_div16) from=$&t_settle to=$&t_stop
  let p_buf_mw = 1e3*vdd*i_buf
  let p_qdiv_mw = 1e3*vdd*i_qdiv
  let p_div16_mw = 1e3*vdd*i_div16
  echo "p_buf_mw$tag = $&p_buf_mw"
  echo "p_qdiv_mw$tag = $&p_qdiv_mw"
  echo "p_div16_mw$tag = $&p_div16_mw"
  end
end
echo "margin_ratio = $margin"
.endc
.end
