noise_overlap: overlap of the detector's up and dn pulses with coincident edges

.param vtune=0.85
.param edge=50p
.param period=3.2n
.csparam half_supply={vdd/2}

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

* detector with coincident reference and feedback edges, loaded by its pump
vref ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})
rref ref_src ref 100
vfb fb_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})
rfb fb_src fb 100
vpfd_rst pfd_rst 0 0
xpfd ref fb pfd_rst up upb dn dnb vddd vssd pfd
cwire_up up vssd 20f
cwire_upb upb vssd 20f
cwire_dn dn vssd 20f
cwire_dnb dnb vssd 20f
xbias_switched pd icp_ref_switched ipk_ref_switched vbank_switched vdda vssa bias
xcp_switched up upb dn dnb vtune_switched hold preset arm late_clr late_switched icp0 icp1 icp_ref_switched
+ pd vdda vssa cp
vtune_switched vtune_switched 0 {vtune}
xpeak_mirror_switched ipk_ref_switched ipk_ref_switched vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16
rbank_switched vbank_switched 0 400k

.options method=trap
.tran 1p 5.3n 0 2p

.control
run

* read the second edge pair, after the detector has left its power-up state
meas tran up_width trig v(up) val=$&half_supply rise=2 targ v(up) val=$&half_supply fall=2
meas tran dn_width trig v(dn) val=$&half_supply rise=2 targ v(dn) val=$&half_supply fall=2
print up_width dn_width
.endc
.end
