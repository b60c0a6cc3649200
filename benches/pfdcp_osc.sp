pfdcp_osc: oscillator near 5.0 GHz for the detector and pump bench

* select the run: 1 tail codes 7 down to 1 at band 8, 2 bands 15 down to 0 at {tail},
* 3 three tuning voltages at {band} and {tail} with the dividers, 4 tuning-pin capacitance at {vlock}
.param mode=1
.param band=8
.param tail=7
.param vtune_a=0.75
.param vtune_b=0.85
.param vtune_c=0.95
.param vlock=0.85
.param start=6n
.param tail_step=3n
.param band_step=2.5n
.param tune_step=5n
.param edge=50p
.param stop={start + (mode == 1 ? 7*tail_step : (mode == 2 ? 16*band_step : 3*tune_step))}
.csparam mode={mode}
.csparam stop={stop}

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

* count the scanned code down from its top, one step at a time
* Each bit is a held level plus a pulse train. The train toggles bit k every 2^k steps and is
* zero outside the scan that uses it.
.param tail_scan={mode == 1}
.param band_scan={mode == 2}
.param tail_held={mode != 1}
.param band_held={mode != 2}
vtail0 tail0_source tail0_pulse {tail_held*vdd*(floor(tail/1) - 2*floor(tail/2))}
vtail0_scan tail0_pulse 0 pulse({tail_scan*vdd} 0 {start + tail_step} {edge} {edge} {tail_step - edge} {2*tail_step})
vtail1 tail1_source tail1_pulse {tail_held*vdd*(floor(tail/2) - 2*floor(tail/4))}
vtail1_scan tail1_pulse 0 pulse({tail_scan*vdd} 0 {start + 2*tail_step} {edge} {edge} {2*tail_step - edge} {4*tail_step})
vtail2 tail2_source tail2_pulse {tail_held*vdd*(floor(tail/4) - 2*floor(tail/8))}
vtail2_scan tail2_pulse 0 pulse({tail_scan*vdd} 0 {start + 4*tail_step} {edge} {edge} {4*tail_step - edge} {8*tail_step})
vband0 band0_source band0_pulse {band_held*vdd*(floor(band/1) - 2*floor(band/2))}
vband0_scan band0_pulse 0 pulse({band_scan*vdd} 0 {start + band_step} {edge} {edge} {band_step - edge} {2*band_step})
vband1 band1_source band1_pulse {band_held*vdd*(floor(band/2) - 2*floor(band/4))}
vband1_scan band1_pulse 0 pulse({band_scan*vdd} 0 {start + 2*band_step} {edge} {edge} {2*band_step - edge} {4*band_step})
vband2 band2_source band2_pulse {band_held*vdd*(floor(band/4) - 2*floor(band/8))}
vband2_scan band2_pulse 0 pulse({band_scan*vdd} 0 {start + 4*band_step} {edge} {edge} {4*band_step - edge} {8*band_step})
vband3 band3_source band3_pulse {band_held*vdd*(floor(band/8) - 2*floor(band/16))}
vband3_scan band3_pulse 0 pulse({band_scan*vdd} 0 {start + 8*band_step} {edge} {edge} {8*band_step - edge} {16*band_step})

* drive the codes through logic output resistance
rtail0 tail0_source tail0 1k
rtail1 tail1_source tail1 1k
rtail2 tail2_source tail2 1k
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
vpd pd 0 0

* step the tuning voltage in run 3, hold it elsewhere
* The pin sits on a copy of the filter's C2, as in the top. The ammeter vpin reads the pin alone in
* run 4, where the source drives C2 directly.
vtune vtune_source 0 dc {vlock} ac 1
+ pwl(0 {mode == 3 ? vtune_a : vlock} {start + tune_step} {mode == 3 ? vtune_a : vlock}
+ {start + tune_step + 0.2n} {mode == 3 ? vtune_b : vlock} {start + 2*tune_step} {mode == 3 ? vtune_b : vlock}
+ {start + 2*tune_step + 0.2n} {mode == 3 ? vtune_c : vlock})
rtune vtune_source tune_drive {mode == 4 ? 1m : 100}
xc2 tune_drive 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
vpin tune_drive vtune 0

* bias block for the bank rail and the peak detector, with the pump's mirror as its load
xbias pd icp_ref ipk_ref vbank vdda 0 bias
rpump_mirror icp_ref vdda 20k

* the oscillator, with the dividers released at {start} in run 3
xvco tank_p tank_n tail_top tail_bot vtune band0 band1 band2 band3 tail0 tail1 tail2 pd vbank ipk_ref
+ ckp ckn amp_ok amp_high vdda 0 vddd 0 vco
* The dividers sit in power-down outside run 3, which saves their CPU and keeps the buffers' load.
vdiv_rst div_rst_source 0 pwl(0 {vdd} {start} {vdd} {start + edge} {mode == 3 ? 0 : vdd})
rdiv_rst div_rst_source div_rst 1k
vdiv_pd div_pd 0 {(mode != 3)*vdd}
xqdiv ckp ckn div_pd i q ib qb vddd 0 qdiv
xdiv i div_rst div_pd fb cclk vddd 0 div16

* load the dividers as in the top, fb with the detector's clock pin and its wire
* A capacitor stands for the flip-flop's 2 fF clock pin, since with the detector itself in the deck the
* operating point at ff_1v89_m40C does not converge.
cw_i i 0 15f
cw_q q 0 15f
cw_ib ib 0 15f
cw_qb qb 0 15f
cw_fb fb 0 30f
cw_cclk cclk 0 30f
cl_ok amp_ok 0 10f
cl_high amp_high 0 10f
cpfd_clock fb 0 2f

* start the bias loop near its operating point
* Without these guesses gmin and source stepping fail at ff_1v89_m40C, and ngspice falls back to a
* transient operating point that takes minutes with the tank in the deck.
.nodeset v(xbias.mirror)=1.18 v(xbias.sense_gate)=1.44 v(xbias.sense)=0.77 v(xbias.out_gate)=0.8

.options method=trap

.control
set num_threads=1
if mode = 4
  echo "pfdcp_osc: tuning-pin capacitance"
  ac lin 1 1meg 1meg
  let pin_cap = abs(imag(i(vpin)))/(2*pi*1e6)
  let pin_cap_value = real(pin_cap)
  echo "vtune_cap_f = $&pin_cap_value"
else
  echo "pfdcp_osc: run $&mode, $&stop s"
  save v(tank_p) v(tank_n) v(ckp) v(fb)
  tran 1p $&stop 0 5p
  wrdata pfdcp_osc.txt v(tank_p) v(tank_n) v(ckp) v(fb)
end
.endc

.end
