* Oscillator fixture of the detector and pump bench

* feed the supplies through the package to the IP's decoupling
.include $ROOT/benches/package.spice
vsupply_a supply_a 0 {vdd}
xpackage_a supply_a vdda package
vsupply_d supply_d 0 {vdd}
xpackage_d supply_d vddd package
xdecap vdda 0 vddd 0 decap

* coils outside the IP
xtank tank_p tank_n tank_ct tank_coil q=10
xtail tail_top tail_bot tail_coil
rct tank_ct vdda 0.05
ikick tank_n tank_p pulse(0 3m 10p 20p 20p 100p 1)

* drive the codes through logic output resistance
rtail0 tail0_source tail0 1k
rtail1 tail1_source tail1 1k
rtail2 tail2_source tail2 1k
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
vpd pd 0 0

* tuning pin on a copy of the filter's C2, as in the top, with the ammeter vpin between them
xc2 tune_drive 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
vpin tune_drive vtune 0

* bias block for the bank rail and the peak detector, with the pump's mirror as its load
xbias pd icp_ref ipk_ref vbank vdda 0 bias
rpump_mirror icp_ref vdda 20k

* the oscillator and qdiv as the buffers' load
xvco tank_p tank_n tail_top tail_bot vtune band0 band1 band2 band3 tail0 tail1 tail2 pd vbank ipk_ref
+ ckp ckn amp_ok amp_high vdda 0 vddd 0 vco
xqdiv ckp ckn div_pd i q ib qb vddd 0 qdiv
cw_i i 0 15f
cw_q q 0 15f
cw_ib ib 0 15f
cw_qb qb 0 15f
cl_ok amp_ok 0 10f
cl_high amp_high 0 10f

