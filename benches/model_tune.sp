* model fit: tuning curve at the lock band and the trimmed tail code

.param band=6 tail=5 start=3n step=1.5n edge=50p vtune1=0.85 vtune2=0.65 vtune3=1.05

* codes held
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}
vtail0 tail0 0 {vdd*(tail-2*floor(tail/2))}
vtail1 tail1 0 {vdd*(floor(tail/2)-2*floor(tail/4))}
vtail2 tail2 0 {vdd*floor(tail/4)}

* three tuning voltages, one a step after start-up
vtune vtune_src 0 pwl(0 {vtune1} {start+step} {vtune1} {start+step+edge} {vtune2} {start+2*step} {vtune2}
+ {start+2*step+edge} {vtune3})
vdivide divide 0 0

* tuning through the filter's C2 and the wire
rtune vtune_src vtune 100
xc2 vtune 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
cw_vtune vtune 0 40f

xfixture band0 band1 band2 band3 tail0 tail1 tail2 vtune divide ckp tank_p amp_ok amp_high i pd vddd vssd
+ model_osc_fixture

* end half a step past a whole number of steps, since a run that ends on one can stop on a step too small
.tran 4p {start+3*step+2p} 0 4p
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5

.control
save v(ckp) v(vtune)
run
wrdata model_tune.txt v(ckp) v(vtune)
.endc
.end
