pfdcp: detector, pump, filter and bias in lock

* select the run: 1 pump currents at the lock point, 2 closed loop in lock
.param case=2

* oscillator at this corner, replaced by the values that the bench measures
.param kvco=275e6
.param vlock=0.85
.param cvar=0.8p
.param fb_edge=100p

* reference and timing
.param fref=156.25e6
.param ndiv=32
.param cycles=30
.param ref_delay=2n
.param ref_ramp=50p
.param wire=20f
.csparam stop={cycles/fref}
.csparam vhalf={vdd/2}

* feed the supplies through the package to the IP's decoupling
.include $ROOT/benches/package.spice
vsupply_a supply_a 0 {vdd}
xpackage_a supply_a vdda package
vsupply_d supply_d 0 {vdd}
xpackage_d supply_d vddd package
xdecap vdda 0 vddd 0 decap

* drive ref through its source impedance, as single edges in run 1
.func step(t) {vdd/2*(1 + tanh(t/22.7p))}
.func blip(t) {step(t) - step(t - 1.5n)}
vref_clock ref_clock 0 pulse(0 {vdd} {ref_delay} {ref_ramp} {ref_ramp} {0.5/fref - ref_ramp} {1/fref})
bref ref_source 0 v = {case == 1} ? blip(time - 2n) + blip(time - 23n) : v(ref_clock)
rref ref_source ref 100

* stand in for the oscillator and dividers in run 2
* The phase at fb integrates kvco/ndiv times the tuning error, so fb leads while vtune sits above
* vlock. Its edge takes fb_edge from 10 to 90 %, the transistor divider's measured edge.
btheta 0 theta i = {2*pi*kvco/ndiv}*(v(vtune) - {vlock})*{case == 2}
ctheta theta 0 1
rtheta theta 0 1e12
bfb fb_source 0 v = {case == 1} ? blip(time - 5n) + blip(time - 20n)
+ : vdd/2*(1 + tanh({2.1972/(2*pi*fref*fb_edge)}*sin(2*pi*fref*(time - ref_delay - ref_ramp/2) + v(theta))))
rfb fb_source fb 100

* set the controls
* The detector starts from reset. The fast hold is armed in lock, and off in run 1 so that the 3 ns
* pulses reach the filter. late_clr clears the flag once, between the second and third reference edges,
* since the latch can power up set.
vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vhold hold 0 0
vpreset preset 0 0
varm arm 0 {(case == 2)*vdd}
vlate_clr late_clr_source 0 pwl(0 0 11n 0 11.05n {vdd} 12n {vdd} 12.05n 0)
rlate_clr late_clr_source late_clr 1k
vcode0 icp0 0 {vdd}
vcode1 icp1 0 0
vpd pd 0 0

* connect the cells
xpfd ref fb rst up upb dn dnb vddd 0 pfd
xcp up upb dn dnb pump_out hold preset arm late_clr late icp0 icp1 icp_ref pd vdda 0 cp
vsense pump_out vtune 0
xfilter vtune 0 loop_filter
xbias pd icp_ref ipk_ref vbank vdda 0 bias

* load the lines with their routing, as in the top
cwire_up up 0 {wire}
cwire_upb upb 0 {wire}
cwire_dn dn 0 {wire}
cwire_dnb dnb 0 {wire}
cwire_vtune vtune 0 40f
cwire_fb fb 0 30f
cwire_ref ref 0 40f
cwire_late late 0 30f

* load vtune with the measured tuning pin, ipk_ref with the peak detector's mirror, vbank with 3 uA
cvaractor vtune 0 {cvar}
xpeak_diode ipk_ref ipk_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbank_load vbank 0 400k

* hold vtune at the lock point in run 1
vforce force 0 {vlock}
rforce force vtune {(case == 1) ? 1 : 1e12}

.ic v(vtune)={vlock} v(xfilter.zero)={vlock} v(theta)=0

.options klu method=trap

.control
set num_threads=1

* run 1: pump currents 1 to 3 ns into 3 ns pulses
echo "pfdcp: run 1, pump currents at the lock point"
alterparam case=1
reset
tran 5p 30n 0 20p
meas tran up_avg avg i(vsense) from=3n to=5n
meas tran dn_avg avg i(vsense) from=21n to=23n
let icp_up_ua = up_avg*1e6
let icp_dn_ua = -dn_avg*1e6
let mismatch_lock_pct = 200*(icp_up_ua - icp_dn_ua)/(icp_up_ua + icp_dn_ua)
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_lock_pct = $&mismatch_lock_pct"

* run 2: the closed loop from the lock point
echo "pfdcp: run 2, closed loop for $&stop s"
alterparam case=2
reset
save v(vtune) v(up) v(dn) v(ref) v(fb) v(late)
tran 5p $&stop 0 10p
wrdata pfdcp.txt v(vtune) v(up) v(dn) v(ref) v(fb) v(late)
.endc

.end
