* varactor taps after a cold start

.param ramp=100n bias_time=0.51u tail=6 band=8 stop=0.72u kick=3m window=20n cold=1
.param tail_on={ramp + bias_time}
.csparam ramp={ramp}
.csparam tail_on={tail_on}
.csparam stop={stop}
.csparam window={window}

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k + 1))}

* supplies through the package, ramped from zero when cold is 1
* Reset is taken as released the moment vdda is up, so the bias step ends at tail_on.
.include $ROOT/blocks/vco.spice
.include $ROOT/benches/package.spice
vsupply_a supply_a 0 pwl(0 {vdd*(1 - cold)} {ramp} {vdd})
xpackage_a supply_a vdda package
vsupply_d supply_d 0 pwl(0 {vdd*(1 - cold)} {ramp} {vdd})
xpackage_d supply_d vddd package
vssa vssa 0 0
vssd vssd 0 0
xdecap vdda vssa vddd vssd decap

* coils
xtank tank_p tank_n tank_ct tank_coil q=10
rcentre tank_ct vdda 0.05
xtail tail_top tail_bot tail_coil

* band at the search's start, tail off until the bias step ends
vband0 band0_src 0 pwl(0 {vdd*bit(band, 0)*(1 - cold)} {ramp} {vdd*bit(band, 0)})
vband1 band1_src 0 pwl(0 {vdd*bit(band, 1)*(1 - cold)} {ramp} {vdd*bit(band, 1)})
vband2 band2_src 0 pwl(0 {vdd*bit(band, 2)*(1 - cold)} {ramp} {vdd*bit(band, 2)})
vband3 band3_src 0 pwl(0 {vdd*bit(band, 3)*(1 - cold)} {ramp} {vdd*bit(band, 3)})
vtail0 tail0_src 0 pwl(0 0 {tail_on} 0 {tail_on + 1n} {vdd*bit(tail, 0)})
vtail1 tail1_src 0 pwl(0 0 {tail_on} 0 {tail_on + 1n} {vdd*bit(tail, 1)})
vtail2 tail2_src 0 pwl(0 0 {tail_on} 0 {tail_on + 1n} {vdd*bit(tail, 2)})
vpd pd_src 0 0
rband0 band0_src band0 200
rband1 band1_src band1 200
rband2 band2_src band2 200
rband3 band3_src band3 200
rtail0 tail0_src tail0 200
rtail1 tail1_src tail1 200
rtail2 tail2_src tail2 200
rpd pd_src pd 200

* vtune preset through the pump's hold, as a source on the filter's C2
vtune tune_src 0 pwl(0 {0.85*(1 - cold)} {ramp} 0.85)
rtune tune_src vtune 1k
xtune vtune vssa sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1

* bias block with the pump's mirror as its load
xbias pd icp_ref ipk_ref vbank vdda vssa bias
rpump_mirror icp_ref vdda 20k

xvco tank_p tank_n tail_top tail_bot vtune band0 band1 band2 band3 tail0 tail1 tail2 pd vbank
+ ipk_ref ckp ckn amp_ok amp_high vdda vssa vddd vssd vco
cload_ok amp_ok vssd 10f
cload_high amp_high vssd 10f
cload_ckp ckp vssd 13f
cload_ckn ckn vssd 13f

* start the tank when the tail turns on
ikick tank_n tank_p pulse(0 {kick} {tail_on + 2n} 20p 20p 100p 1)

.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5

.control
* read the settled taps with the supply held up
alterparam cold = 0
reset
op
let settled = v(xvco.xcore.tap14)
set final14 = $&settled
let settled = v(xvco.xcore.tap15)
set final15 = $&settled
let settled = v(xvco.xcore.tap17)
set final17 = $&settled
let settled = v(xvco.xcore.tap20)
set final20 = $&settled
let settled = v(xvco.xcore.tap23)
set final23 = $&settled
let settled = v(vbank)
set final_bank = $&settled
echo "tap14_final_v = $final14"
echo "tap23_final_v = $final23"

* start cold
alterparam cold = 1
reset
save v(vdda) v(vbank) v(tank_p) v(tank_n) v(xvco.xcore.tap14) v(xvco.xcore.tap15) v(xvco.xcore.tap17)
+ v(xvco.xcore.tap20) v(xvco.xcore.tap23) v(xvco.xcore.gp1) v(xvco.xcore.gn1) v(xvco.xcore.gp5)
+ v(xvco.xcore.gn5)
tran 5p $&stop 0 5p

* taps against their settled values at the end of the bias step
meas tran at14 find v(xvco.xcore.tap14) at=$&tail_on
meas tran at15 find v(xvco.xcore.tap15) at=$&tail_on
meas tran at17 find v(xvco.xcore.tap17) at=$&tail_on
meas tran at20 find v(xvco.xcore.tap20) at=$&tail_on
meas tran at23 find v(xvco.xcore.tap23) at=$&tail_on
meas tran at_bank find v(vbank) at=$&tail_on
let error14 = (at14 - $final14)*1e3
let error15 = (at15 - $final15)*1e3
let error17 = (at17 - $final17)*1e3
let error20 = (at20 - $final20)*1e3
let error23 = (at23 - $final23)*1e3
let error_bank = (at_bank - $final_bank)*1e3
echo "tap14_error_mv = $&error14"
echo "tap15_error_mv = $&error15"
echo "tap17_error_mv = $&error17"
echo "tap20_error_mv = $&error20"
echo "tap23_error_mv = $&error23"
echo "vbank_error_mv = $&error_bank"

* time for every tap to come within 2 mV and stay there
let before = time lt tail_on
let late14 = vecmax((abs(v(xvco.xcore.tap14) - $final14) gt 2e-3)*before*time)
let late15 = vecmax((abs(v(xvco.xcore.tap15) - $final15) gt 2e-3)*before*time)
let late17 = vecmax((abs(v(xvco.xcore.tap17) - $final17) gt 2e-3)*before*time)
let late20 = vecmax((abs(v(xvco.xcore.tap20) - $final20) gt 2e-3)*before*time)
let late23 = vecmax((abs(v(xvco.xcore.tap23) - $final23) gt 2e-3)*before*time)
let late = late14
if late15 gt late
  let late = late15
end
if late17 gt late
  let late = late17
end
if late20 gt late
  let late = late20
end
if late23 gt late
  let late = late23
end
let settle_ns = (late - ramp)*1e9
echo "taps_settled_ns = $&settle_ns"

* gate means while oscillating, early against late
let early_from = tail_on + 40n
let early_to = early_from + window
let late_from = stop - window
meas tran swing_mv pp v(tank_p) from=$&late_from to=$&stop
meas tran gp1_early avg v(xvco.xcore.gp1) from=$&early_from to=$&early_to
meas tran gp1_late avg v(xvco.xcore.gp1) from=$&late_from to=$&stop
meas tran gp5_early avg v(xvco.xcore.gp5) from=$&early_from to=$&early_to
meas tran gp5_late avg v(xvco.xcore.gp5) from=$&late_from to=$&stop
meas tran t23_early avg v(xvco.xcore.tap23) from=$&early_from to=$&early_to
meas tran t23_late avg v(xvco.xcore.tap23) from=$&late_from to=$&stop
let gate1_drift = (gp1_late - gp1_early)*1e3
let gate5_drift = (gp5_late - gp5_early)*1e3
let tap23_drift = (t23_late - t23_early)*1e3
let tap23_oscillating = (t23_late - $final23)*1e3
let swing = swing_mv*500
echo "swing_late_mv = $&swing"
echo "gate1_drift_mv = $&gate1_drift"
echo "gate5_drift_mv = $&gate5_drift"
echo "tap23_drift_mv = $&tap23_drift"
echo "tap23_oscillating_mv = $&tap23_oscillating"
.endc
.end
