* tank peak detector

.subckt peak_det tank_p tank_n ipk_ref pd amp_ok amp_high vdda vssa

* bias mirror
xbias_p ipk_ref ipk_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt leaves the sink about 1 V
xmirror_p bias_n ipk_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA into the nfet diode
xbias_n bias_n bias_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference for tails and sinks

* power-down control
xpd_inv_n pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives two gates
xpd_inv_p pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for a mid-rail trip
xrelease_p ipk_ref pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ turns every pfet mirror off
xrelease_n bias_n pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ turns tails and sinks off

* threshold ladder
* The taps are a fixed fraction of vdda on purpose. The rectifier offset grows
* with temperature, and the hot corner has the low supply, so the two cancel.
xladder_switch ladder pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 mV drop at 6 uA
xladder_top ladder tap_high vssa sky130_fd_pr__res_high_po w=0.35 l=64.51  $ 61.0 kOhm, 300 kOhm string at 6 uA
xladder_high tap_high tap_ok vssa sky130_fd_pr__res_high_po w=0.35 l=34.28  $ 32.8 kOhm, 196 mV step
xladder_ok tap_ok tap_base vssa sky130_fd_pr__res_high_po w=0.35 l=11.88  $ 12.0 kOhm, 71 mV step
xladder_base tap_base vssa vssa sky130_fd_pr__res_high_po w=0.35 l=207.9  $ 194 kOhm, gate bias at 0.64 vdda
* Only the gate bias tap is decoupled. On wake-up the reference taps then lead the
* rectifier bias, and both flags start from the low state.
xdecouple_base tap_base vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, 7 ns with the ladder

* input coupling
* The M3 bottom plate faces the tank, so its parasitic loads the tank and not the gate.
xcouple_p gate_p tank_p sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 20 fF against 3 fF at the gate passes 87 % of the swing
xcouple_n gate_n tank_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 20 fF
cplate_p tank_p vssa 1f  $ bottom-plate parasitic of xcouple_p (estimate, M3 area and fringe)
cplate_n tank_n vssa 1f  $ bottom-plate parasitic of xcouple_n (estimate, M3 area and fringe)
xbias_gate_p gate_p tap_base vssa sky130_fd_pr__res_high_po w=0.35 l=53  $ 50 kOhm, 72 kOhm across the tank at 5 GHz
xbias_gate_n gate_n tap_base vssa sky130_fd_pr__res_high_po w=0.35 l=53  $ 50 kOhm

* start-up comparator
xrect_ok_p load_ok gate_p common_ok vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ conducts at the crest only, fT over 30 GHz
xrect_ok_n load_ok gate_n common_ok vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xrect_ok_p
xref_ok sense_ok tap_ok common_ok vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ width ratio to the pair flattens the trip over temperature
xtail_ok common_ok bias_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA
xhold_ok common_ok vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF holds the common source between crests
xload_ok_d load_ok load_ok vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode filters the 10 GHz pulses
xload_ok_m sense_ok load_ok vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 copy
xhyst_ok_s hyst_ok ipk_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.5 uA, 10 mV of hysteresis
xhyst_ok_w sense_ok drive_ok hyst_ok vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on while asserted
xgain_ok drive_ok sense_ok vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ quarter copy of the load, switches where sense equals load
xsink_ok drive_ok bias_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1.25 uA, a quarter of the load current at balance
xclear_ok sense_ok pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low sense holds the flag low in power-down and on wake-up
xout_ok_n amp_ok drive_ok vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives a flop D pin
xout_ok_p amp_ok drive_ok vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for a mid-rail trip

* stress comparator
xrect_high_p load_high gate_p common_high vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xrect_ok_p
xrect_high_n load_high gate_n common_high vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xrect_high_p
xref_high sense_high tap_high common_high vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ width ratio balances hot and cold corners at 0.45 V
xtail_high common_high bias_n vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA
xhold_high common_high vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF
xload_high_d load_high load_high vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xload_ok_d
xload_high_m sense_high load_high vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 copy
xhyst_high_s hyst_high ipk_ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.5 uA, 10 mV of hysteresis
xhyst_high_w sense_high drive_high hyst_high vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on while asserted
xgain_high drive_high sense_high vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ quarter copy of the load
xsink_high drive_high bias_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1.25 uA
xclear_high sense_high pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low sense holds the flag low in power-down and on wake-up
xout_high_n amp_high drive_high vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives a flop D pin
xout_high_p amp_high drive_high vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet for a mid-rail trip

.ends peak_det
