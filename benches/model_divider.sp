* model fit: divider latency and feedback edge at the lock point

.param band=6 tail=5 vtune=0.85 release=4n after=9n edge=50p

* codes held
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}
vtail0 tail0 0 {vdd*(tail-2*floor(tail/2))}
vtail1 tail1 0 {vdd*(floor(tail/2)-2*floor(tail/4))}
vtail2 tail2 0 {vdd*floor(tail/4)}
vtune vtune_src 0 {vtune}

* dividers run, div_rst released after the core has started
vdivide divide 0 {vdd}
vdiv_rst div_rst 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)

* tuning through the filter's C2 and the wire
rtune vtune_src vtune 100
xc2 vtune 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
cw_vtune vtune 0 40f

xfixture band0 band1 band2 band3 tail0 tail1 tail2 vtune div_rst divide fb cclk ckp tank_p amp_ok amp_high
+ model_div_fixture

* end half a step past a whole number of steps, since a run that ends on one can stop on a step too small
.tran 4p {release+after+2p} 0 4p
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5

.control
save v(ckp) v(fb) v(cclk) v(div_rst)
run
wrdata model_divider.txt v(ckp) v(fb) v(cclk) v(div_rst)
.endc
.end
