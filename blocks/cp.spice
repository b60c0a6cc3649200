* Charge pump

.subckt cp up upb dn dnb vtune hold preset arm late_clr late icp0 icp1 icp_ref pd vdda vssa

* invert pd, preset and the code
xpd_inv_p pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
xpd_inv_n pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xpreset_inv_p preset_b preset vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
xpreset_inv_n preset_b preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xcode0_inv_p icp0_b icp0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
xcode0_inv_n icp0_b icp0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xcode1_inv_p icp1_b icp1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
xcode1_inv_n icp1_b icp1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* mirror the current that bias sinks from icp_ref
* The resistor holds the source gate 0.25 V above the cascode gate, so every source device sits at the
* drain voltage of its reference and the up and dn copies match without an amplifier.
xref_source ref_mid pgate vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 5 uA a finger, gm/ID about 10 at ss
xref_cascode pgate icp_ref ref_mid vdda sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ same fingers, short L for headroom
xref_res pgate icp_ref vssa sky130_fd_pr__res_high_po w=1 l=37 $ 12 kOhm, 0.25 V at 20 uA

* copy into the nmos reference
xcopy_source copy_mid pgate vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 1:1 with the reference
xcopy_cascode ncasc icp_ref copy_mid vdda sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 1:1 with the reference
xnref_res ncasc ngate vssa sky130_fd_pr__res_high_po w=1 l=37 $ 12 kOhm, as the pmos side
xnref_cascode ngate ncasc nref_mid vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=4 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ short L for headroom
xnref_source nref_mid ngate vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ 5 uA a finger, gm/ID about 10 at ss

* decouple the mirror lines
* Without these 2 pF the edges on the wide cascodes move the mirror gates during a pulse.
xpgate_cap vdda pgate sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF to its own rail
xpcasc_cap vdda icp_ref sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF to its own rail
xngate_cap ngate vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF to its own rail
xncasc_cap ncasc vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF to its own rail

* clamp the mirrors in power-down
xpd_pgate pgate pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xpd_pcasc icp_ref pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xpd_ngate ngate pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xpd_ncasc ncasc pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp

* switch the code segments
* An unused segment has its cascode gate switched off too. Left on, that cascode charges the floating
* node below it from the output at every pulse and costs 2 % of the current at vtune 1.1 V.
xcode0_pass_p pgate0 icp0 pgate vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes about 0.8 V with 1 V of drive
xcode0_off_p pgate0 icp0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xcode0_pass_pc pcasc0 icp0 icp_ref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes about 0.5 V
xcode0_off_pc pcasc0 icp0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xcode0_pass_n ngate0 icp0 ngate vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes about 0.75 V
xcode0_off_n ngate0 icp0_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xcode0_pass_nc ncasc0 icp0 ncasc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes about 1 V
xcode0_off_nc ncasc0 icp0_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xcode1_pass_p pgate1 icp1 pgate vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes about 0.8 V with 1 V of drive
xcode1_off_p pgate1 icp1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xcode1_pass_pc pcasc1 icp1 icp_ref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes about 0.5 V
xcode1_off_pc pcasc1 icp1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xcode1_pass_n ngate1 icp1 ngate vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes about 0.75 V
xcode1_off_n ngate1 icp1_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xcode1_pass_nc ncasc1 icp1 ncasc vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes about 1 V
xcode1_off_nc ncasc1 icp1_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp

* source the up current
xup_base_source up_base pgate vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=30 ad=18.56 as=18.56 pd=137.28 ps=137.28 $ 150 uA, 30 reference fingers
xup_base_cascode up_node icp_ref up_base vdda sky130_fd_pr__pfet_01v8 w=120 l=0.25 nf=30 ad=18.56 as=18.56 pd=137.28 ps=137.28 $ own cascode keeps the reference density
xup_bit0_source up_bit0 pgate0 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 50 uA, 10 reference fingers
xup_bit0_cascode up_node pcasc0 up_bit0 vdda sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ own cascode keeps the reference density
xup_bit1_source up_bit1 pgate1 vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=12.76 as=12.76 pd=94.38 ps=94.38 $ 100 uA, 20 reference fingers
xup_bit1_cascode up_node pcasc1 up_bit1 vdda sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=20 ad=12.76 as=12.76 pd=94.38 ps=94.38 $ own cascode keeps the reference density

* sink the dn current
xdn_base_source dn_base ngate vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=30 ad=4.64 as=4.64 pd=41.28 ps=41.28 $ 150 uA, 30 reference fingers
xdn_base_cascode dn_node ncasc dn_base vssa sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=30 ad=4.64 as=4.64 pd=41.28 ps=41.28 $ own cascode keeps the reference density
xdn_bit0_source dn_bit0 ngate0 vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=10 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ 50 uA, 10 reference fingers
xdn_bit0_cascode dn_node ncasc0 dn_bit0 vssa sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=10 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ own cascode keeps the reference density
xdn_bit1_source dn_bit1 ngate1 vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38 $ 100 uA, 20 reference fingers
xdn_bit1_cascode dn_node ncasc1 dn_bit1 vssa sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38 $ own cascode keeps the reference density

* steer into vtune or the dummy
xup_to_vtune up_node up_gate_v vtune vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.1 V drop at 300 uA, keeps vtune 1.3 V usable
xup_to_dummy up_node up_gate_d dummy vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the vtune switch
xdn_to_vtune dn_node dn_gate_v vtune vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.1 V drop at 300 uA, keeps vtune 0.4 V usable
xdn_to_dummy dn_node dn_gate_d dummy vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the vtune switch

* receive up and dn
* Both vtune switches are timed from up and dn alone, through the same receiver, so a slow edge on the
* lines from pfd shifts both pulses alike. upb and dnb only start the timers.
xup_receive_p up_in_b up vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near mid-rail, same as dn_receive
xup_receive_n up_in_b up vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xdn_receive_p dn_in_b dn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near mid-rail, same as up_receive
xdn_receive_n dn_in_b dn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* block both pulses while tristate is high
xup_on_pa up_on_mid tristate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, same on both sides
xup_on_pb up_on up_in_b up_on_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
xup_on_na up_on up_in_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xup_on_nb up_on tristate vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xdn_on_pa dn_on_mid tristate vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, same on both sides
xdn_on_pb dn_on dn_in_b dn_on_mid vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
xdn_on_na dn_on dn_in_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xdn_on_nb dn_on tristate vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above

* drive the vtune switches
* The pull-up of drive_dv sets the balance of up and dn charge (about 7 fC a cycle for each um) and
* was trimmed for zero offset.
xdrive_uv_p up_gate_v up_on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the up switch off
xdrive_uv_n up_gate_v up_on vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the up switch on
xdrive_dn_p dn_on_b dn_on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives drive_dv alone
xdrive_dn_n dn_on_b dn_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xdrive_dv_p dn_gate_v dn_on_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ trimmed for equal up and dn charge
xdrive_dv_n dn_gate_v dn_on_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ turns the dn switch off

* drive the dummy switches
* A dummy switch opens only once its vtune switch conducts, and closes one stage before the vtune switch
* lets go. With a gap between the two, the source pulls the output node away and the vtune switch then
* refills it from the filter (80 ps of offset at ss).
xdrive_ud_pa drive_ud_mid up_gate_v vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ low threshold on up_gate_v, waits for the vtune switch
xdrive_ud_pb up_gate_d up_in_b drive_ud_mid vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as above
xdrive_ud_na up_gate_d up_in_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as above
xdrive_ud_nb up_gate_d up_gate_v vssa vssa sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as above
xdrive_dd_pa dn_gate_d dn_on vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ high threshold on dn_gate_v, waits for the vtune switch
xdrive_dd_pb dn_gate_d dn_gate_v vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as above
xdrive_dd_na dn_gate_d dn_on drive_dd_mid vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xdrive_dd_nb drive_dd_mid dn_gate_v vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above

* hold the dummy at vtune
* The pair and the mirror are low-threshold devices, so that the follower works from vtune 0.55 V to 1.3 V
* on a 1.71 V supply. Below 0.55 V its tail runs out of headroom and the dummy stays up to 30 mV high.
xbuffer_tail buffer_tail ngate vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38 $ 100 uA, half a pump current either way
xbuffer_in buffer_mirror vtune buffer_tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ near weak inversion, long L for gain
xbuffer_fb dummy dummy buffer_tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches buffer_in
xbuffer_diode buffer_mirror buffer_mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ L 2 for gain, 4 mV error at 0.85 V
xbuffer_load dummy buffer_mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches buffer_diode
xdummy_cap dummy vssa sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ 10 pF, a one-sided pulse moves the dummy 10 mV a ns

* time each pulse for the fast hold and the late flag
* A timer charges 53 fF through 21 kOhm while its pulse is high and expires after 1.35 ns at tt
* (0.94 ns at ff, 1.98 ns at ss). Lock pulses stay under 0.4 ns, and a stopped reference is caught
* before the filter's state moves 6 mV.
xup_timer_p up_timer_r upb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, the resistor sets the time
xup_timer_res up_timer_r up_timer vssa sky130_fd_pr__res_high_po w=0.35 l=22 $ 21 kOhm
xup_timer_n up_timer upb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clears the timer at once
xup_timer_cap up_timer vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF
xup_expired_p up_expired_b up_timer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ trips near vdda/2
xup_expired_n up_expired_b up_timer vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xdn_timer_p dn_timer_r dnb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, the resistor sets the time
xdn_timer_res dn_timer_r dn_timer vssa sky130_fd_pr__res_high_po w=0.35 l=22 $ 21 kOhm
xdn_timer_n dn_timer dnb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clears the timer at once
xdn_timer_cap dn_timer vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF
xdn_expired_p dn_expired_b dn_timer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ trips near vdda/2
xdn_expired_n dn_expired_b dn_timer vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* tristate on hold, preset, pd, or an expired pulse while arm is high
* Hold, preset and pd enter through quiet alone, so arm can fall while hold is high without a glitch.
xexpired_pa expired up_expired_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static logic, minimum size
xexpired_pb expired dn_expired_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
xexpired_na expired up_expired_b expired_mid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
xexpired_nb expired_mid dn_expired_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
xfire_pa fire_b arm vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static logic, minimum size
xfire_pb fire_b expired vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
xfire_na fire_b arm fire_mid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
xfire_nb fire_mid expired vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
xquiet_pa quiet_1 hold vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xquiet_pb quiet_2 preset quiet_1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xquiet_pc quiet pd quiet_2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three in series
xquiet_na quiet hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size
xquiet_nb quiet preset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size
xquiet_nc quiet pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size
xtristate_pa tristate quiet vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gates
xtristate_pb tristate fire_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xtristate_na tristate quiet tristate_mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xtristate_nb tristate_mid fire_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* latch an expired pulse as late until late_clr
* Set wins over clear, so a pulse that expires while late_clr is high is still reported.
xclear_inv_p late_clr_b late_clr vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
xclear_inv_n late_clr_b late_clr vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xflag_pa flag_p1 expired vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ AOI21, set over a held flag
xflag_pb flag_b flag flag_p1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as above
xflag_pc flag_b late_clr_b flag_p1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as above
xflag_na flag_b expired vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
xflag_nb flag_b flag flag_n1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
xflag_nc flag_n1 late_clr_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as above
xflag_inv_p flag flag_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ feedback, minimum size
xflag_inv_n flag flag_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xlate_out_p late flag_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 30 fF of line to the logic
xlate_out_n late flag_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* divide vdda for the preset
xpreset_top preset_t preset_b vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ L 0.35, off leakage 7 pA at ff and 125 C (270 nA at L 0.15)
xpreset_res_top preset_t vtune vssa sky130_fd_pr__res_high_po w=1 l=4.15 $ 1.7 kOhm, 1 kOhm Thevenin with the switches
xpreset_res_bottom vtune preset_n vssa sky130_fd_pr__res_high_po w=1 l=3.95 $ 1.7 kOhm, sets 0.85 V at 1.8 V
xpreset_bottom preset_n preset vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 150 Ohm on

.ends cp
