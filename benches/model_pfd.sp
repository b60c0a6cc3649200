* model fit: detector reset pulse and the pump's pulse timer

.param vtune=0.85 period=6.4n first=3n lag=3n ref_edge=50p fb_edge=100p

* supplies through the package
xpackage_a vdda_pin vdda package
xpackage_d vddd_pin vddd package
vdda vdda_pin 0 {vdd}
vddd vddd_pin 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0
xdecap vdda vssa vddd vssd decap

* reference, and feedback in step with it except for one edge late by lag
vref ref_src 0 pulse(0 {vdd} {first} {ref_edge} {ref_edge} {period/2-ref_edge} {period})
rref ref_src ref 100
vfb fb_src 0 pwl(0 0
+ {first} 0 {first+fb_edge} {vdd} {first+period/2} {vdd} {first+period/2+fb_edge} 0
+ {first+period} 0 {first+period+fb_edge} {vdd} {first+1.5*period} {vdd} {first+1.5*period+fb_edge} 0
+ {first+2*period} 0 {first+2*period+fb_edge} {vdd} {first+2.5*period} {vdd} {first+2.5*period+fb_edge} 0
+ {first+3*period+lag} 0 {first+3*period+lag+fb_edge} {vdd} {first+3.5*period+lag} {vdd}
+ {first+3.5*period+lag+fb_edge} 0)
rfb fb_src fb 100

* controls from logic drivers: detector released, late cleared before the first edge
* The flag's latch can power up set, so it is cleared before the pulses that time it.
vpfd_rst pfd_rst 0 pwl(0 {vdd} 1n {vdd} {1n+ref_edge} 0)
vlate_clr late_clr 0 pwl(0 0 0.5n 0 {0.5n+ref_edge} {vdd} 1.5n {vdd} {1.5n+ref_edge} 0)
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
vpreset preset 0 0
vhold hold 0 0
varm arm 0 0
vpd pd 0 0

* detector, pump, bias and filter as in the top
xpfd ref fb pfd_rst up upb dn dnb vddd vssd pfd
xcp up upb dn dnb vtune hold preset arm late_clr late icp0 icp1 icp_ref pd vdda vssa cp
xbias pd icp_ref ipk_ref vbank vdda vssa bias
xfilter vtune vssa loop_filter
xpeak_diode ipk_ref ipk_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbank vbank vssa 100f
cw_fb fb vssd 30f
cw_ref ref vssd 40f
cw_up up vssd 20f
cw_upb upb vssd 20f
cw_dn dn vssd 20f
cw_dnb dnb vssd 20f
cw_vtune vtune vssa 40f
cw_late late vssd 30f
cw_late_clr late_clr vssd 30f
cpin vtune vssa 0.8p

.ic v(vtune)={vtune} v(xfilter.zero)={vtune}
* stop 1 ns after the late fb edge, half a step past a whole number of steps, since a run that ends on
* one can stop on a step too small
.tran 1p {first+3*period+lag+1n+5p} 0 10p
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5

.control
save v(ref) v(fb) v(up) v(dn) v(late)
run
wrdata model_pfd.txt v(ref) v(fb) v(up) v(dn) v(late)
.endc
.end
