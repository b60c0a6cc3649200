* model: closed loop from held codes, a tuning voltage and a phase error

.param band=6 tail=5 vtune=0.85 release=4n close=10n ref_delay=1n stop=0.2u edge=50p arm=0 period=6.4n

vsupply vdd 0 {vdd}

* codes held and the pump code 01
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}
vtail0 tail0 0 {vdd*(tail-2*floor(tail/2))}
vtail1 tail1 0 {vdd*(floor(tail/2)-2*floor(tail/4))}
vtail2 tail2 0 {vdd*floor(tail/4)}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* dividers released at release, detector and pump at close
vdiv_rst div_rst 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vpfd_rst pfd_rst 0 pwl(0 {vdd} {close} {vdd} {close+edge} 0)
vhold hold 0 pwl(0 {vdd} {close} {vdd} {close+edge} 0)
vpreset preset 0 0
varm arm 0 {arm*vdd}
vlate_clr late_clr 0 0
vpd pd 0 0

* reference through its source impedance
vref ref_src 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {period/2-edge} {period})
rref ref_src ref 100
cw_ref ref 0 40f

xpll ref tail0 tail1 tail2 band0 band1 band2 band3 icp0 icp1 hold preset arm late_clr pfd_rst div_rst pd
+ amp_ok amp_high late fb cclk vtune vdd 0 pll_analog

.ic v(vtune)={vtune} v(xpll.zero)={vtune}
* end half a step past a whole number of steps, since a run that ends on one can stop on a step too small
.tran 1p {stop+10p} 0 20p uic
.options method=trap reltol=1e-4 abstol=1e-12

.control
save ref fb cclk vtune
run
wrdata model_state.txt ref fb cclk vtune
.endc
.end
