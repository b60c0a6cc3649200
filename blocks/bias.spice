* Bias reference and bank rail

.subckt bias pd icp_ref ipk_ref vbank vdda vssa

* invert pd
xpd_inv_p pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static control, minimum size
xpd_inv_n pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* set I = Vgs(sense) / 8 units
* Icp*R then equals 20 Vgs(sense) times the ratio of two resistors of one kind. At ss and 125 C the
* threshold rises and the temperature pulls Vgs down, at ff and -40 C the reverse, so Vgs stays within 4 %.
xmirror_a mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold, leaves 0.35 V across the follower
xmirror_b sense_gate mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches mirror_a, L 1 for supply rejection
xfollower mirror sense_gate sense vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, near weak inversion for a low gate drop
xsense sense_gate sense vssa vssa sky130_fd_pr__nfet_01v8 w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ Vgs 0.75 V at 10 uA, W trimmed for Icp 200 uA at tt
xunit1 sense unit_1 vssa sky130_fd_pr__res_high_po w=1 l=28.1 $ same width as the filter resistor, 9.5 kOhm a unit
xunit2 unit_1 unit_2 vssa sky130_fd_pr__res_high_po w=1 l=28.1 $ as unit 1
xunit3 unit_2 unit_3 vssa sky130_fd_pr__res_high_po w=1 l=28.1 $ as unit 1
xunit4 unit_3 unit_4 vssa sky130_fd_pr__res_high_po w=1 l=28.1 $ as unit 1
xunit5 unit_4 unit_5 vssa sky130_fd_pr__res_high_po w=1 l=28.1 $ as unit 1
xunit6 unit_5 unit_6 vssa sky130_fd_pr__res_high_po w=1 l=28.1 $ as unit 1
xunit7 unit_6 unit_7 vssa sky130_fd_pr__res_high_po w=1 l=28.1 $ as unit 1
xunit8 unit_7 vssa vssa sky130_fd_pr__res_high_po w=1 l=28.1 $ as unit 1

* mirror out to icp_ref and ipk_ref
xout_source out_gate mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 20 uA, twice mirror_a
xout_diode out_gate out_gate vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 1, close to the drain voltage of icp_ref
xicp_sink icp_ref out_gate vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xipk_sink ipk_ref out_gate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA

* clamp in power-down
xpd_mirror mirror pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xpd_out out_gate pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static clamp
xpd_sense sense_gate pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps the follower off

* start the self-biased loop
* While no current flows the weak pull-up lifts kick, and kick pulls the mirror on. Once the output
* diode conducts, kick falls to ground and stays there.
xstart_pull kick pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.5 uA
xstart_sense kick out_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns start_pull once 20 uA flows
xstart_clear kick pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static clamp
xstart_kick mirror kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, only has to start the loop

* divide vdda for the 1.2 V bank rail
xbank_switch bank_top pd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 kOhm on, small against 20 kOhm
xbank_res_top bank_top vbank vssa sky130_fd_pr__res_high_po w=0.35 l=19.5 $ 20 kOhm
xbank_res_bottom vbank vssa vssa sky130_fd_pr__res_high_po w=0.35 l=42 $ 40 kOhm, also discharges vbank in pd
xbank_cap1 vbank vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xbank_cap2 vbank vssa sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF

.ends bias
