* fujclk settling around the fitted oscillator and dividers

.param fcentre=5e9 vcentre=0.85 kvco=275e6 kcurve=0 latency=7.4n fb_edge=65p vtune_cap=0.7p
.param vtune_start=0.85 div_release=5n close=11n ref_delay=1n stop=0.76u
.param period=6.4n edge=50p maxstep=20p
.csparam stop_c={stop} maxstep_c={maxstep}

* supplies through the package, with the IP's decoupling
vdda vdda_pin 0 {vdd}
xpackage_a vdda_pin vdda package
vddd vddd_pin 0 {vdd}
xpackage_d vddd_pin vddd package
vssa vssa 0 0
vssd vssd 0 0
xdecap vdda vssa vddd vssd decap

* controls with real edges
vicp0 icp0_src 0 {vdd}
ricp0 icp0_src icp0 1k
vicp1 icp1_src 0 0
ricp1 icp1_src icp1 1k
vhold hold_src 0 pwl(0 {vdd} {close} {vdd} {close+edge} 0)
rhold hold_src hold 1k
vpfd_rst pfd_rst_src 0 pwl(0 {vdd} {close} {vdd} {close+edge} 0)
rpfd_rst pfd_rst_src pfd_rst 1k
vdiv_rst div_rst_src 0 pwl(0 {vdd} {div_release} {vdd} {div_release+edge} 0)
rdiv_rst div_rst_src div_rst 1k
vpreset preset_src 0 0
rpreset preset_src preset 1k
varm arm_src 0 0
rarm arm_src arm 1k
vlate_clr late_clr_src 0 0
rlate_clr late_clr_src late_clr 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* reference through its source impedance
vref ref_src 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {period/2-edge} {period})
rref ref_src ref 100

* behavioural oscillator and dividers, fitted at this corner
xosc vtune div_rst fb vddd vssd osc_div fcentre={fcentre} vcentre={vcentre} kvco={kvco} kcurve={kcurve}
+ latency={latency}
* measured small-signal capacitance of the oscillator's tuning pin
cvaractor vtune vssa {vtune_cap}

* detector, pump, filter and bias as in the top
xpfd ref fb pfd_rst up upb dn dnb vddd vssd pfd
xcp up upb dn dnb vtune hold preset arm late_clr late icp0 icp1 icp_ref pd vdda vssa cp
xfilter vtune vssa loop_filter
xbias pd icp_ref ipk_ref vbank vdda vssa bias

* the peak detector's bias mirror and the bank rail's load, as in the top
xpeak_diode ipk_ref ipk_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbank vbank vssa 100f

* wire loads as in the top
cw_fb fb vssd 30f
cw_up up vssd 20f
cw_upb upb vssd 20f
cw_dn dn vssd 20f
cw_dnb dnb vssd 20f
cw_vtune vtune vssa 40f
cw_ref ref vssd 40f
cw_late late vssd 30f

* filter state at the start
.ic v(vtune)={vtune_start} v(xfilter.zero)={vtune_start}

.options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5

.control
save v(ref) v(fb) v(vtune)
tran 1p $&stop_c 0 $&maxstep_c
wrdata loop_settle.txt v(ref) v(fb) v(vtune)
.endc
.end
