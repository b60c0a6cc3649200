* oscillator for the noise decks

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k + 1))}

.subckt noise_vco tank_p tank_n band=0 tail=0 vtune=0.85 short=0 tune_ac=0

* supplies through the package, with the IP's own decoupling
vsupply_a supply_a 0 {vdd}
xpackage_a supply_a vdda package
vsupply_d supply_d 0 {vdd}
xpackage_d supply_d vddd package
vssa vssa 0 0
vssd vssd 0 0
xdecap vdda vssa vddd vssd decap

* coils, with the tail coil shorted when short is 1
xtank tank_p tank_n tank_ct tank_coil q=10
rcentre tank_ct vdda 0.05
xtail tail_top tail_bot tail_coil
rshort tail_top tail_bot {short ? 1m : 1T} noisy=0

* band and tail codes through their drivers
vband0 band0_src 0 {vdd*bit(band, 0)}
vband1 band1_src 0 {vdd*bit(band, 1)}
vband2 band2_src 0 {vdd*bit(band, 2)}
vband3 band3_src 0 {vdd*bit(band, 3)}
vtail0 tail0_src 0 {vdd*bit(tail, 0)}
vtail1 tail1_src 0 {vdd*bit(tail, 1)}
vtail2 tail2_src 0 {vdd*bit(tail, 2)}
vpd pd_src 0 0
rband0 band0_src band0 200
rband1 band1_src band1 200
rband2 band2_src band2 200
rband3 band3_src band3 200
rtail0 tail0_src tail0 200
rtail1 tail1_src tail1 200
rtail2 tail2_src tail2 200
rpd pd_src pd 200

* tuning voltage
* The feed is noiseless, because the filter's own noise is counted in the loop budget.
vtune tune_src 0 dc {vtune} ac {tune_ac}
rtune tune_src vtune 1k noisy=0
xtune vtune vssa sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1

* bias block for the bank rail and the detector, with the pump's mirror as its load
xbias pd icp_ref ipk_ref vbank vdda vssa bias
rpump_mirror icp_ref vdda 20k

* oscillator and its loads
xvco tank_p tank_n tail_top tail_bot vtune band0 band1 band2 band3 tail0 tail1 tail2 pd vbank
+ ipk_ref ckp ckn amp_ok amp_high vdda vssa vddd vssd vco
cload_ok amp_ok vssd 10f
cload_high amp_high vssd 10f
cload_ckp ckp vssd 13f
cload_ckn ckn vssd 13f
.ends noise_vco
