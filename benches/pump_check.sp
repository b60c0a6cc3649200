pump_check: detector, pump, filter and bias

* select the run: 1 currents and flag, 2 small loop and reference loss, 3 hold, 4 preset,
* 5 reference loss with arm alone
.param case=1
.param edge=22.7p
.param period=6.4n
.param sharp=45
.param stop=160.2n
.param gain=65n
.param center=0.85
.param wire=20f

* feed the supplies through the package to the IP's decoupling
.include $ROOT/benches/package.spice
vsupply_a supply_a 0 {vdd}
xpackage_a supply_a vdda package
vsupply_d supply_d 0 {vdd}
xpackage_d supply_d vddd package
xdecap vdda 0 vddd 0 decap

* drive ref with single edges in run 1, or with a clock that stops at {stop} in runs 2 and 5
.func step(t) {vdd/2*(1 + tanh(t/edge))}
.func blip(t) {step(t) - step(t - 1.5n)}
bref ref_source 0 v = {case == 1} ? blip(time - 2n) + blip(time - 23n) + blip(time - 40n) + blip(time - 61n) + blip(time - 78n) + blip(time - 99n)
+ : ({case == 2 || case == 5} ? (time < stop) : {case == 3}) * vdd/2*(1 + tanh(sharp*sin(2*pi*(time - 1n)/period)))
rref ref_source ref 100

* stand in for the oscillator and divider
* In runs 2 and 5 fb leads by {gain} for each volt on C1 above {center}. This closes a loop around the pump that
* removes about a quarter of the phase error each cycle, so the phase settles at the static offset.
* In run 3 fb lags by 1 ns.
bfb fb_source 0 v = {case == 1} ? blip(time - 5n) + blip(time - 20n) + blip(time - 43n) + blip(time - 58n) + blip(time - 81n) + blip(time - 96n)
+ : ({case == 2 || case == 5} ? vdd/2*(1 + tanh(sharp*sin(2*pi*(time - 1n - gain*(center - v(xfilter.zero)))/period)))
+ : {case == 3} * vdd/2*(1 + tanh(sharp*sin(2*pi*(time - 2n)/period))))
rfb fb_source fb 100

* set the controls
* In run 2 the logic raises hold 40 ns after the reference stops and drops arm one lclk cycle later,
* as a new calibration would. In run 5 arm stays high and hold never comes, as during a relock.
* Arm stays low in run 3, so hold alone must tri-state the pump there.
* In run 1 late_clr clears the flag between the pulses, and in runs 2 and 5 once the loop has settled.
vrst rst 0 pwl(0 {(case == 2 || case == 4 || case == 5)*vdd} 0.5n {(case == 2 || case == 4 || case == 5)*vdd} 0.55n {(case == 4)*vdd})
vhold hold 0 pwl(0 {(case == 3)*vdd} 200n {(case == 3)*vdd} 200.05n {(case == 2 || case == 3)*vdd})
vpreset preset 0 {(case == 4)*vdd}
varm arm 0 pwl(0 {(case == 2 || case == 5)*vdd} 212.8n {(case == 2 || case == 5)*vdd} 212.85n {(case == 5)*vdd})
vlate_clr late_clr_source 0 pwl(0 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0 100n 0 100.05n {vdd} 101n {vdd} 101.05n 0)
rlate_clr late_clr_source late_clr 1k
clate late 0 30f
vcode0 icp0 0 {vdd}
vcode1 icp1 0 0
vpd pd 0 0

* connect the cells
xpfd ref fb rst up upb dn dnb vddd 0 pfd
xcp up upb dn dnb pump_out hold preset arm late_clr late icp0 icp1 icp_ref pd vdda 0 cp
vsense vtune pump_out 0
xfilter vtune 0 loop_filter
xbias pd icp_ref ipk_ref vbank vdda 0 bias

* load the steering lines with their routing
* These capacitors stand for the estimated wire load of about 200 um of routing from pfd to cp, 20 fF a line.
cwire_up up 0 {wire}
cwire_upb upb 0 {wire}
cwire_dn dn 0 {wire}
cwire_dnb dnb 0 {wire}

* load vtune with the varactors, ipk_ref with the peak detector mirror, vbank with 3 uA
cvaractor vtune 0 0.78p
xpeak_diode ipk_ref ipk_ref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
rbank_load vbank 0 400k

* force vtune to 0.6, 0.85 and 1.1 V in run 1, for one up and one dn pulse each
vforce force 0 pwl(0 0.6 33n 0.6 34n 0.85 71n 0.85 72n 1.1)
rforce force vtune {(case == 1) ? 1 : 1e12}

* probe a second filter for its resistor
vprobe probe 0 dc 0 ac 1
xfilter_probe probe 0 loop_filter

.ic v(vtune)={(case == 4) ? 0.4 : center} v(xfilter.zero)={(case == 4) ? 0.4 : center}
.csparam vhalf={vdd/2}
.options method=trap

.control
set num_threads=1

* measure the filter resistor from the real part of its admittance at 100 MHz
echo "pump_check: filter resistor"
ac lin 1 100meg 100meg
let rfilter = 1/real(-i(vprobe))
set rfilter_ohm = "$&rfilter"
let filter_r_kohm = rfilter/1000
echo "filter_r_kohm = $&filter_r_kohm"

* run 1: measure the pump currents 1 to 3 ns into 3 ns pulses
echo "pump_check: run 1, currents"
tran 5p 104n 0 20p
meas tran up060 avg i(vsense) from=3n to=5n
meas tran dn060 avg i(vsense) from=21n to=23n
meas tran up085 avg i(vsense) from=41n to=43n
meas tran dn085 avg i(vsense) from=59n to=61n
meas tran up110 avg i(vsense) from=79n to=81n
meas tran dn110 avg i(vsense) from=97n to=99n
let icp_up_ua_0v60 = -up060*1e6
let icp_up_ua = -up085*1e6
let icp_up_ua_1v10 = -up110*1e6
let icp_dn_ua_0v60 = dn060*1e6
let icp_dn_ua = dn085*1e6
let icp_dn_ua_1v10 = dn110*1e6
let mismatch_0v60 = 200*(icp_up_ua_0v60 - icp_dn_ua_0v60)/(icp_up_ua_0v60 + icp_dn_ua_0v60)
let mismatch_0v85 = 200*(icp_up_ua - icp_dn_ua)/(icp_up_ua + icp_dn_ua)
let mismatch_1v10 = 200*(icp_up_ua_1v10 - icp_dn_ua_1v10)/(icp_up_ua_1v10 + icp_dn_ua_1v10)
let mismatch_pct = abs(mismatch_0v60)
if abs(mismatch_0v85) > mismatch_pct
  let mismatch_pct = abs(mismatch_0v85)
end
if abs(mismatch_1v10) > mismatch_pct
  let mismatch_pct = abs(mismatch_1v10)
end
let icp_r_product = (icp_up_ua + icp_dn_ua)/2*1e-6*$rfilter_ohm
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "icp_up_ua_0v60 = $&icp_up_ua_0v60"
echo "icp_dn_ua_0v60 = $&icp_dn_ua_0v60"
echo "icp_up_ua_1v10 = $&icp_up_ua_1v10"
echo "icp_dn_ua_1v10 = $&icp_dn_ua_1v10"
echo "mismatch_signed_0v60 = $&mismatch_0v60"
echo "mismatch_signed_0v85 = $&mismatch_0v85"
echo "mismatch_signed_1v10 = $&mismatch_1v10"
echo "mismatch_pct = $&mismatch_pct"
echo "icp_r_product = $&icp_r_product"

* time the pulse timer on the first up and dn pulses, both 3 ns long
* The window for dn starts at 19 ns, past the reset pulse that ends the first up pulse.
meas tran up_start when v(up)=vhalf rise=1
meas tran up_expire when v(xcp.expired)=vhalf rise=1
meas tran dn_start when v(dn)=vhalf rise=1 from=19n
meas tran dn_expire when v(xcp.expired)=vhalf rise=1 from=19n
let late_threshold_up_ns = (up_expire - up_start)*1e9
let late_threshold_dn_ns = (dn_expire - dn_start)*1e9
let late_threshold_ns = late_threshold_up_ns
if late_threshold_dn_ns < late_threshold_ns
  let late_threshold_ns = late_threshold_dn_ns
end
echo "late_threshold_up_ns = $&late_threshold_up_ns"
echo "late_threshold_dn_ns = $&late_threshold_dn_ns"
echo "late_threshold_ns = $&late_threshold_ns"

* read the flag after the up pulse, after the clear, and after the dn pulse
meas tran late_after_up find v(late) at=9.5n
meas tran late_after_clear find v(late) at=19.5n
meas tran late_after_dn find v(late) at=30n
echo "late_after_up_v = $&late_after_up"
echo "late_after_clear_v = $&late_after_clear"
echo "late_after_dn_v = $&late_after_dn"
let flag_run1 = 1
if late_after_up < 1.8*vhalf | late_after_dn < 1.8*vhalf | late_after_clear > 0.2*vhalf
  let flag_run1 = 0
end
set flag_run1 = "$&flag_run1"

* run 2: settle the small loop, stop the reference with arm high, then raise hold and drop arm
echo "pump_check: run 2, small loop and reference loss"
alterparam case=2
reset
tran 5p 240n 0 10p
let cycle = 16
let lag = 0
let overlap = 1
while cycle < 24
  meas tran ref_edge when v(ref)=vhalf rise=$&cycle
  meas tran fb_edge when v(fb)=vhalf rise=$&cycle
  meas tran up_rise when v(up)=vhalf rise=$&cycle
  meas tran up_fall when v(up)=vhalf fall=$&cycle
  meas tran dn_rise when v(dn)=vhalf rise=$&cycle
  meas tran dn_fall when v(dn)=vhalf fall=$&cycle
  let lag = lag + (fb_edge - ref_edge)/8
  let width = up_fall - up_rise
  if dn_fall - dn_rise < width
    let width = dn_fall - dn_rise
  end
  if width < overlap
    let overlap = width
  end
  let cycle = cycle + 1
end
let reset_pulse_ps = overlap*1e12
let fb_lag_ps = lag*1e12
let offset_ps = abs(fb_lag_ps)
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "fb_lag_ps = $&fb_lag_ps"
echo "offset_ps = $&offset_ps"

* compare the held state with the state before the stop
* The state is the charge-weighted mean of C1 and vtune (C2 and the varactors are 0.027 of the total),
* which vtune reaches once the filter has settled, so the ripple on vtune does not count.
meas tran vtune_before avg v(vtune) from=150n to=160n
meas tran zero_before avg v(xfilter.zero) from=150n to=160n
meas tran vtune_held avg v(vtune) from=190n to=200n
meas tran zero_held avg v(xfilter.zero) from=190n to=200n
meas tran vtune_after avg v(vtune) from=230n to=240n
meas tran zero_after avg v(xfilter.zero) from=230n to=240n
meas tran fasthold_trip when v(xcp.tristate)=vhalf rise=1
let state_before = zero_before + 0.027*(vtune_before - zero_before)
let state_held = zero_held + 0.027*(vtune_held - zero_held)
let state_after = zero_after + 0.027*(vtune_after - zero_after)
let fasthold_trip_ns = (fasthold_trip - 160.2e-9)*1e9
let fasthold_step_mv = abs(state_held - state_before)*1000
let refloss_step_mv = abs(state_after - state_before)*1000
echo "fasthold_trip_ns = $&fasthold_trip_ns"
echo "fasthold_step_mv = $&fasthold_step_mv"
echo "refloss_step_mv = $&refloss_step_mv"

* check that lock pulses leave the flag low and that the stopped reference sets it
meas tran late_lock_max max v(late) from=102n to=160n
meas tran late_set when v(late)=vhalf rise=1 from=102n
let late_set_ns = (late_set - 160.2e-9)*1e9
let late_lock_mv = late_lock_max*1000
echo "late_lock_mv = $&late_lock_mv"
echo "late_set_ns = $&late_set_ns"
let late_flag_ok = $flag_run1
if late_lock_max > 0.2*vhalf | late_set_ns < 0
  let late_flag_ok = 0
end
echo "late_flag_ok = $&late_flag_ok"

* look for a current or tristate glitch when arm falls with hold high
meas tran glitch_high max i(vsense) from=212n to=240n
meas tran glitch_low min i(vsense) from=212n to=240n
meas tran tristate_low min v(xcp.tristate) from=200.5n to=240n
let refloss_glitch_ua = abs(glitch_high)*1e6
if abs(glitch_low)*1e6 > refloss_glitch_ua
  let refloss_glitch_ua = abs(glitch_low)*1e6
end
echo "refloss_glitch_ua = $&refloss_glitch_ua"
echo "refloss_tristate_min_v = $&tristate_low"

* run 3: hold for 1 us with arm low while the detector pulses 1 ns each cycle
echo "pump_check: run 3, hold"
alterparam case=3
reset
tran 10p 1.05u 0 50p
meas tran hold_start find v(vtune) at=50n
meas tran hold_end find v(vtune) at=1.05u
meas tran hold_high max i(vsense) from=50n to=1.05u
meas tran hold_low min i(vsense) from=50n to=1.05u
let hold_droop_mv = abs(hold_end - hold_start)*1000
let hold_current_ua = abs(hold_high)*1e6
if abs(hold_low)*1e6 > hold_current_ua
  let hold_current_ua = abs(hold_low)*1e6
end
echo "hold_droop_mv = $&hold_droop_mv"
echo "hold_current_ua = $&hold_current_ua"

* run 4: preset from 0.4 V
echo "pump_check: run 4, preset"
alterparam case=4
reset
tran 1n 3u 0 2n
meas tran preset_v find v(vtune) at=3u
let settled = preset_v - 5m
meas tran preset_settle when v(vtune)=$&settled rise=1
let preset_settle_ns = preset_settle*1e9
echo "preset_settle_ns = $&preset_settle_ns"
meas tran vbank_v find v(vbank) at=3u

* run 5: stop the reference with arm high and no hold
echo "pump_check: run 5, reference loss with arm alone"
alterparam case=5
reset
tran 5p 240n 0 10p
meas tran arm_vtune_before avg v(vtune) from=150n to=160n
meas tran arm_zero_before avg v(xfilter.zero) from=150n to=160n
meas tran arm_vtune_after avg v(vtune) from=230n to=240n
meas tran arm_zero_after avg v(xfilter.zero) from=230n to=240n
meas tran arm_trip when v(xcp.tristate)=vhalf rise=1
let arm_state_before = arm_zero_before + 0.027*(arm_vtune_before - arm_zero_before)
let arm_state_after = arm_zero_after + 0.027*(arm_vtune_after - arm_zero_after)
let arm_hold_trip_ns = (arm_trip - 160.2e-9)*1e9
let arm_hold_step_mv = abs(arm_state_after - arm_state_before)*1000
echo "arm_hold_trip_ns = $&arm_hold_trip_ns"
echo "arm_hold_step_mv = $&arm_hold_step_mv"
.endc

.end
