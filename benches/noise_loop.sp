noise_loop: pump current and noise, filter admittance

.param vtune=0.85
.param edge=50p
.param period=6.4n
.csparam supply={vdd}

* supplies through the package, with the IP's own decoupling
vsupply_a supply_a 0 {vdd}
xpackage_a supply_a vdda package
vsupply_d supply_d 0 {vdd}
xpackage_d supply_d vddd package
vssa vssa 0 0
vssd vssd 0 0
xdecap vdda vssa vddd vssd decap

* static controls, pump code 01
vpd pd 0 0
vhold hold 0 0
vpreset preset 0 0
varm arm 0 0
vlate_clr late_clr 0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* pump held on at the lock point, with its own bias
* The drivers are noiseless, because a switch held fully on passes no gate noise.
vup up_src 0 {vdd}
vupb upb_src 0 0
vdn dn_src 0 {vdd}
vdnb dnb_src 0 0
rup up_src up_static 1k noisy=0
rupb upb_src upb_static 1k noisy=0
rdn dn_src dn_static 1k noisy=0
rdnb dnb_src dnb_static 1k noisy=0
xbias pd icp_ref ipk_ref vbank vdda vssa bias
xcp up_static upb_static dn_static dnb_static pump_out hold preset arm late_clr late icp0 icp1 icp_ref
+ pd vdda vssa cp
vpump pump_out 0 {vtune}
bpump pump_sense 0 v = i(vpump)
xpeak_mirror ipk_ref ipk_ref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
rbank vbank 0 400k
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0

* filter alone, driven at the lock point
vfilter filter_in 0 dc {vtune} ac 1
xfilter filter_in vssa loop_filter

.control
* pump current one side at a time
alter vdn dc=0
alter vdnb dc=$&supply
op
let up_current = i(vpump)
print up_current
alter vup dc=0
alter vupb dc=$&supply
alter vdn dc=$&supply
alter vdnb dc=0
op
let dn_current = -i(vpump)
print dn_current

* output noise with both sides on
alter vup dc=$&supply
alter vupb dc=0
noise v(pump_sense) vinput dec 5 1e4 1e8
setplot previous
set filetype=ascii
write noise_pump.raw onoise_spectrum
setplot const

* filter admittance at a low and a high frequency
ac lin 1 1e4 1e4
let low_capacitance = -imag(i(vfilter))/(2*pi*1e4)
print low_capacitance
ac lin 1 1e9 1e9
let high_conductance = -real(i(vfilter))
let high_capacitance = -imag(i(vfilter))/(2*pi*1e9)
print high_conductance high_capacitance
.endc
.end
