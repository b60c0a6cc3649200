* fujclk analog, behavioural

* Needs the fitted values of one corner (model_* parameters, model/params/CORNER.spice or the
* model bench's own file) and the two OSDI files that `make model-osdi` compiles into build/model.
.subckt pll_analog ref tail0 tail1 tail2 band0 band1 band2 band3 icp0 icp1 hold preset arm late_clr
+ pfd_rst div_rst pd amp_ok amp_high late fb cclk vtune vdd vss

* oscillator, dividers and amplitude flags
nosc vtune band0 band1 band2 band3 tail0 tail1 tail2 div_rst pd fb cclk amp_ok amp_high vdd vss oscillator
.model oscillator fujclk_osc
* band law at tail code 7 and vcentre: model_tail.sp at band 0, model_band.sp at 5, 10 and 15
+ inv0={model_inv0} inv1={model_inv1} inv2={model_inv2}
* tuning at the lock band: model_tune.sp
+ flock={model_flock} vcentre={model_vcentre} kvco={model_kvco} kcurve={model_kcurve}
* pull of the tail code on the frequency: model_tail.sp
+ tail_ref={model_tail_ref} tail_slope={model_tail_slope} tail_curve={model_tail_curve}
* swing per side and the flags' thresholds and lag: model_tail.sp at band 0, and scaled to band 15 by
* model_band.sp's swing at code 7
+ low1={model_low1} low2={model_low2} low3={model_low3} low4={model_low4} low5={model_low5}
+ low6={model_low6} low7={model_low7} high1={model_high1} high2={model_high2} high3={model_high3}
+ high4={model_high4} high5={model_high5} high6={model_high6} high7={model_high7}
+ ok_v={model_ok_v} high_v={model_high_v} run_v={model_run_v} amp_tau={model_amp_tau}
* first fb and cclk rises after div_rst falls, fb's edge and reset levels: model_divider.sp
+ latency={model_latency} cclk_latency={model_cclk_latency} fb_edge={model_fb_edge}
+ fb_rest={model_fb_rest} fb_rest_time={model_fb_rest_time}
+ cclk_rest={model_cclk_rest} cclk_rest_time={model_cclk_rest_time}

* detector and pump
npump ref fb pfd_rst hold preset arm late_clr pd icp0 icp1 vtune up dn late vdd vss pump
.model pump fujclk_pfdcp
* up and dn currents of each code at the lock voltage, preset source: model_pump.sp
+ up0={model_up0} up1={model_up1} up2={model_up2} up3={model_up3}
+ dn0={model_dn0} dn1={model_dn1} dn2={model_dn2} dn3={model_dn3}
+ preset_v={model_preset_v} preset_r={model_preset_r}
* reset pulse, the flip-flop's lag on fb's edge, pulse timer: model_pfd.sp
+ reset_delay={model_reset_delay} fb_threshold={model_fb_threshold} late_time={model_late_time}

* loop filter: model_filter.sp, C2 with the tuning pin (model_cap.sp), the pump output and the wire
rzero vtune zero {model_r}
cone zero vss {model_c1}
ctwo vtune vss {model_c2}
.ends pll_analog
