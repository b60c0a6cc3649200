* peak detector trip points

.param freq=4.5e9
.param step_time=20n edge_time=1n hold_time=50n stride=5m
.param ok_low=0.11 ok_high=0.19 high_low=0.41 high_high=0.49
.param t_ok_up=30n
.param t_high_up={t_ok_up+17*step_time}
.param t_high_down={t_high_up+17*step_time}
.param t_ok_down={t_high_down+17*step_time}
.param t_settle={t_ok_down+17*step_time}
.param t_power_down={t_settle+5*hold_time}
.param t_stop={t_power_down+120n}
.csparam t_ok_up={t_ok_up} t_high_up={t_high_up} t_high_down={t_high_down} t_ok_down={t_ok_down}
.csparam t_settle={t_settle} t_power_down={t_power_down} t_stop={t_stop} hold_time={hold_time}
.csparam stride={stride} vdd={vdd}

* level k of a staircase from a0 in steps of da, k = 0..n-1, each step_time long
.func stair(t, t0, a0, da, n) = a0 + da*max(min(floor(max(t-t0,0)/step_time) - 1 +
+ min((max(t-t0,0) - floor(max(t-t0,0)/step_time)*step_time)/edge_time, 1), n-1), 0)

* supplies through the package
.include $ROOT/benches/package.spice
vsupply vdda_pin 0 {vdd}
xpackage vdda_pin vdda package
xdecouple vdda 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223

* stand-in for the bias block, which sinks 10 uA unless pd
bref ipk_ref 0 i = 10u*max(0, min(1, 1 - v(pd)/{vdd}))

* amplitude program: four sweeps, four settling steps, then power-down
benvelope envelope 0 v = time < {t_high_up} ? stair(time, {t_ok_up}, {ok_low}, {stride}, 17) :
+ time < {t_high_down} ? stair(time, {t_high_up}, {high_low}, {stride}, 17) :
+ time < {t_ok_down} ? stair(time, {t_high_down}, {high_high}, {-stride}, 17) :
+ time < {t_settle} ? stair(time, {t_ok_down}, {ok_high}, {-stride}, 17) :
+ time < {t_settle+hold_time} ? 0.12 :
+ time < {t_settle+2*hold_time} ? 0.18 :
+ time < {t_settle+3*hold_time} ? 0.50 :
+ time < {t_settle+4*hold_time} ? 0.40 :
+ time < {t_settle+5*hold_time} ? 0.12 :
+ 0.50

* tank drive, differential around vdd
bdrive_p drive_p 0 v = {vdd} + v(envelope)*sin(6.283185307*{freq}*time)
bdrive_n drive_n 0 v = {vdd} - v(envelope)*sin(6.283185307*{freq}*time)
vprobe_p drive_p source_p dc 0 ac 1
vprobe_n drive_n source_n dc 0 ac 1 180
rsource_p source_p tank_p 50
rsource_n source_n tank_n 50

* power-down pulse
vpd pd_source 0 pulse(0 {vdd} {t_power_down} 50p 50p 30n 1)
rpd pd_source pd 150

xdut tank_p tank_n ipk_ref pd amp_ok amp_high vdda 0 peak_det

* D pins of the sequencer's synchroniser flops (dfrtp_1, about 2 fF each)
cload_ok amp_ok 0 2f
cload_high amp_high 0 2f

.options method=trap
.control
set num_threads=1

* input admittance at the quiescent point
ac lin 1 5e9 5e9
let input_ff_p = 1e15*imag(i(vprobe_p)/v(tank_p))/(2*pi*5e9)
let input_ff_n = 1e15*imag(i(vprobe_n)/v(tank_n))/(2*pi*5e9)
let rpar_kohm_p = 1e-3/real(i(vprobe_p)/v(tank_p))
let rpar_kohm_n = 1e-3/real(i(vprobe_n)/v(tank_n))
print input_ff_p input_ff_n rpar_kohm_p rpar_kohm_n

foreach f 4.5e9 5.6e9
  echo "tank drive at $f Hz"
  alterparam freq=$f
  reset
  tran 4p $&t_stop 0 4p
  let half = vdd/2
  let drive_freq = $f

* check the drive frequency
  meas tran t_cycle_a when v(drive_p)=vdd rise=100
  meas tran t_cycle_b when v(drive_p)=vdd rise=200
  let freq_ghz = 100/(t_cycle_b - t_cycle_a)/1e9
  print freq_ghz

* trip and release levels: the step at which each flag changed
  meas tran t_ok_trip when v(amp_ok)=half rise=1 td=$&t_ok_up
  meas tran t_high_trip when v(amp_high)=half rise=1 td=$&t_high_up
  meas tran t_high_release when v(amp_high)=half fall=1 td=$&t_high_down
  meas tran t_ok_release when v(amp_ok)=half fall=1 td=$&t_ok_down
  meas tran ok_trip find v(envelope) at=$&t_ok_trip
  meas tran high_trip find v(envelope) at=$&t_high_trip
  meas tran high_release find v(envelope) at=$&t_high_release
  meas tran ok_release find v(envelope) at=$&t_ok_release
  let ok_trip_mv = 1000*ok_trip
  let high_trip_mv = 1000*high_trip
  let ok_release_mv = 1000*ok_release
  let high_release_mv = 1000*high_release
  print ok_trip_mv high_trip_mv ok_release_mv high_release_mv

* response to tail-code sized amplitude steps
  let t1 = t_settle + hold_time
  let t2 = t_settle + 2*hold_time
  let t3 = t_settle + 3*hold_time
  let t4 = t_settle + 4*hold_time
  meas tran ok_up_delay trig at=$&t1 targ v(amp_ok) val=$&half rise=1 td=$&t1
  meas tran high_up_delay trig at=$&t2 targ v(amp_high) val=$&half rise=1 td=$&t2
  meas tran high_down_delay trig at=$&t3 targ v(amp_high) val=$&half fall=1 td=$&t3
  meas tran ok_down_delay trig at=$&t4 targ v(amp_ok) val=$&half fall=1 td=$&t4
  let settle_ns = 1e9*max(max(ok_up_delay, high_up_delay), max(high_down_delay, ok_down_delay))
  print settle_ns

* input load at 0.50 V from the fundamental of the tank current
  let window_start = t_settle + 2*hold_time + 10n
  let window_end = window_start + 40/drive_freq
  let in_phase = i(vprobe_p)*sin(2*pi*drive_freq*time)
  let quadrature = i(vprobe_p)*cos(2*pi*drive_freq*time)
  meas tran in_phase_integral integ in_phase from=$&window_start to=$&window_end
  meas tran quadrature_integral integ quadrature from=$&window_start to=$&window_end
  let swing_ff = 1e15*2*quadrature_integral/(window_end - window_start)/(2*pi*drive_freq*0.5)
  let swing_rpar_kohm = 1e-3*0.5*(window_end - window_start)/(2*in_phase_integral)
  print swing_ff swing_rpar_kohm

* flag edges over the run: five each when free of ripple and chatter
  let length_all = length(time)
  let ok_state = v(amp_ok) gt half
  let high_state = v(amp_high) gt half
  let ok_edges = (length_all-1)*mean(abs(ok_state[1,length_all-1] - ok_state[0,length_all-2]))
  let high_edges = (length_all-1)*mean(abs(high_state[1,length_all-1] - high_state[0,length_all-2]))
  print ok_edges high_edges

* power while sweeping, outputs held low in power-down
  meas tran supply_current avg i(vsupply) from=$&t_ok_up to=$&t_settle
  let power_uw = -1e6*vdd*supply_current
  let pd_start = t_power_down + 5n
  let pd_settled = t_power_down + 20n
  let pd_end = t_power_down + 30n
  meas tran pd_ok_max max v(amp_ok) from=$&pd_start to=$&pd_end
  meas tran pd_high_max max v(amp_high) from=$&pd_start to=$&pd_end
  meas tran pd_current avg i(vsupply) from=$&pd_settled to=$&pd_end
  let pd_out_mv = 1000*max(pd_ok_max, pd_high_max)
  let pd_release = t_power_down + 30n
  meas tran wake_ok_delay trig at=$&pd_release targ v(amp_ok) val=$&half rise=1 td=$&pd_release
  meas tran wake_high_delay trig at=$&pd_release targ v(amp_high) val=$&half rise=1 td=$&pd_release
  let wake_ns = 1e9*max(wake_ok_delay, wake_high_delay)
  let pd_power_uw = -1e6*vdd*pd_current
  print power_uw pd_power_uw pd_out_mv wake_ns

* highest gate voltage on the rectifier, against a grounded body
  meas tran gate_peak max v(xdut.gate_p)
  let oxide_v = gate_peak
  print oxide_v
  rusage totcputime
end
.endc
.end
