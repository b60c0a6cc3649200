* model fit: tail ramp at one band

.param band=0 tail_step=3n edge=50p vtune=0.85

* tail code 1 to 7, each bit a few ps after the one below and each pulse 1 ps short to keep edges apart
vtail0 tail0 0 pulse({vdd} 0 {tail_step} {edge} {edge} {tail_step-edge-1p} {2*tail_step})
vtail1 tail1 0 pulse(0 {vdd} {tail_step+5p} {edge} {edge} {2*tail_step-edge-1p} {4*tail_step})
vtail2 tail2 0 pulse(0 {vdd} {3*tail_step+10p} {edge} {edge} {10*tail_step} {20*tail_step})

* band held
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}

vtune vtune_src 0 {vtune}
vdivide divide 0 0

* tuning through the filter's C2 and the wire
rtune vtune_src vtune 100
xc2 vtune 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
cw_vtune vtune 0 40f

xfixture band0 band1 band2 band3 tail0 tail1 tail2 vtune divide ckp tank_p amp_ok amp_high i pd vddd vssd
+ model_osc_fixture

* end half a step past a whole number of steps, since a run that ends on one can stop on a step too small
.tran 4p {7*tail_step-0.1n+2p} 0 4p
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5

.control
save v(tank_p) v(ckp) v(amp_ok) v(amp_high)
run
wrdata model_tail.txt v(tank_p) v(ckp) v(amp_ok) v(amp_high)
.endc
.end
