* fujclk oscillator alone at held codes

.param band=8 tail=7 vtune=0.85 stop=12n maxstep=5p
.param band0={band-2*floor(band/2)} band1={floor(band/2)-2*floor(band/4)}
.param band2={floor(band/4)-2*floor(band/8)} band3={floor(band/8)-2*floor(band/16)}
.param tail0={tail-2*floor(tail/2)} tail1={floor(tail/2)-2*floor(tail/4)} tail2={floor(tail/4)-2*floor(tail/8)}
.csparam stop_c={stop} maxstep_c={maxstep}

* supplies through the package, with the IP's decoupling
vdda vdda_pin 0 {vdd}
xpackage_a vdda_pin vdda package
vddd vddd_pin 0 {vdd}
xpackage_d vddd_pin vddd package
vssa vssa 0 0
vssd vssd 0 0
xdecap vdda vssa vddd vssd decap

* coils outside the IP
xtank tank_p tank_n tank_ct tank_coil q=10
xtail tail_top tail_bot tail_coil
* Kick the tank differentially to start it, because an .ic on a tank node would fight the coil.
ikick tank_n tank_p pulse(0 3m 10p 20p 20p 100p 1)
rct tank_ct vdda 0.05

* codes and pd through their drivers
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
vpd pd_src 0 0
rpd pd_src pd 1k

* tuning voltage from a filter-like source
vtune vtune_src 0 {vtune}
rtune vtune_src vtune 1k
ctune vtune 0 20p

* bias block for the bank rail and the peak detector
xbias pd icp_ref ipk_ref vbank vdda vssa bias
rcpload icp_ref vdda 20k

* the oscillator and its loads
xvco tank_p tank_n tail_top tail_bot vtune band0 band1 band2 band3 tail0 tail1 tail2 pd vbank
+ ipk_ref ckp ckn amp_ok amp_high vdda vssa vddd vssd vco
cl_ok amp_ok vssd 10f
cl_high amp_high vssd 10f
cl_ckp ckp vssd 15f
cl_ckn ckn vssd 15f

.options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5

.control
save v(tank_p) v(ckp)
tran 1p $&stop_c 0 $&maxstep_c
wrdata loop_vco.txt v(tank_p) v(ckp)
.endc
.end
