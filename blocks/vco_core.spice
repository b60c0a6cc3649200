* vco core

.subckt vco_core tank_p tank_n tail_top vtune vbank vdda vssa
* vbank is not used here. The varactor taps follow vdda so that the tuning curve keeps its place
* across supply corners, and the port stays for the fixed interface.

* cross-coupled pair
* The pair sits in an isolated p-well (deep n-well on vdda) with its body on the common source.
* Its gates swing to vdda plus the amplitude, which a grounded body would put across the oxide.
xm1 tank_p tank_n tail_top tail_top sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=14 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ gm/ID 13 at 0.75 mA a side, starts by code 3 at ss; wider pairs pull the frequency with amplitude
xm2 tank_n tank_p tail_top tail_top sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=14 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matched to xm1
* The p-well junctions are estimated ideal C, because the kit's pw2dn diode drew a false current
* through a MOSFET on the same node in this ngspice.
cwp tail_top vdda 37f $ pair p-well to deep n-well, 90 um2

* fixed tank capacitor, split so that each side carries one bottom plate
xcf1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.21 pF, centres the band plan on 5 GHz
xcf2 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ mirror of xcf1
cbf1 tank_n vssa 11f $ bottom plate of xcf1, estimated at 5 % of the MIM
cbf2 tank_p vssa 11f $ bottom plate of xcf2, estimated at 5 % of the MIM

* varactors
* Four nfet_01v8_lvt pieces a side, AC-coupled to the tank, with gates on taps of a vdda ladder so
* that their sum tunes evenly over 0.40 to 1.30 V. The two low pieces keep a grounded body, because
* with the body on vtune they would reach accumulation at the top of the window. The two high pieces
* sit in an isolated p-well tied to vtune, so that a gate bias near vdda stays inside the oxide limit.
xvp1 vtune gp1 vtune vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=6 ad=6.187 as=6.187 pd=44.99 ps=44.99 $ 134 fF of oxide, tunes around vtune 0.45 V at tt
xvp2 vtune gp2 vtune vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 84 fF, around 0.6 V
xvp3 vtune gp3 vtune vtune sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ 101 fF, around 0.9 V
xvp4 vtune gp4 vtune vtune sky130_fd_pr__nfet_01v8_lvt w=56 l=0.5 nf=8 ad=10.15 as=10.15 pd=72.9 ps=72.9 $ 235 fF, around 1.2 V
xvn1 vtune gn1 vtune vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=6 ad=6.187 as=6.187 pd=44.99 ps=44.99 $ mirror of xvp1
xvn2 vtune gn2 vtune vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ mirror of xvp2
xvn3 vtune gn3 vtune vtune sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ mirror of xvp3
xvn4 vtune gn4 vtune vtune sky130_fd_pr__nfet_01v8_lvt w=56 l=0.5 nf=8 ad=10.15 as=10.15 pd=72.9 ps=72.9 $ mirror of xvp4
cwv vtune vdda 60f $ varactor p-well to deep n-well, 120 um2

* coupling capacitors, four times their varactor, bottom plate on the gate
xcp1 tank_p gp1 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25 $ 538 fF, passes about 80 % of the swing to the gate
xcp2 tank_p gp2 sky130_fd_pr__cap_mim_m3_1 w=12.81 l=12.81
xcp3 tank_p gp3 sky130_fd_pr__cap_mim_m3_1 w=14.05 l=14.05
xcp4 tank_p gp4 sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
xcn1 tank_n gn1 sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25
xcn2 tank_n gn2 sky130_fd_pr__cap_mim_m3_1 w=12.81 l=12.81
xcn3 tank_n gn3 sky130_fd_pr__cap_mim_m3_1 w=14.05 l=14.05
xcn4 tank_n gn4 sky130_fd_pr__cap_mim_m3_1 w=21.54 l=21.54
cbp1 gp1 vssa 27f $ bottom plate, estimated at 5 % of the MIM
cbp2 gp2 vssa 17f
cbp3 gp3 vssa 20f
cbp4 gp4 vssa 47f
cbn1 gn1 vssa 27f
cbn2 gn2 vssa 17f
cbn3 gn3 vssa 20f
cbn4 gn4 vssa 47f

* gate bias resistors, scaled to the piece so that each gate settles in about 6 ns
xrp1 gp1 tap6 vssa sky130_fd_pr__res_high_po w=0.35 l=7.59 $ 8.5 kOhm
xrp2 gp2 tap7 vssa sky130_fd_pr__res_high_po w=0.35 l=12.72 $ 13.6 kOhm
xrp3 gp3 tap9 vssa sky130_fd_pr__res_high_po w=0.35 l=10.44 $ 11.3 kOhm
xrp4 gp4 tap11 vssa sky130_fd_pr__res_high_po w=0.35 l=3.92 $ 4.9 kOhm, all four together cost about 6 % of tank Q
xrn1 gn1 tap6 vssa sky130_fd_pr__res_high_po w=0.35 l=7.59
xrn2 gn2 tap7 vssa sky130_fd_pr__res_high_po w=0.35 l=12.72
xrn3 gn3 tap9 vssa sky130_fd_pr__res_high_po w=0.35 l=10.44
xrn4 gn4 tap11 vssa sky130_fd_pr__res_high_po w=0.35 l=3.92

* bias ladder, twelve 5 kOhm units with taps named in twelfths of vdda, 30 uA
xrl1 vdda tap11 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl2 tap11 tap10 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl3 tap10 tap9 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl4 tap9 tap8 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl5 tap8 tap7 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl6 tap7 tap6 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl7 tap6 tap5 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl8 tap5 tap4 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl9 tap4 tap3 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl10 tap3 tap2 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl11 tap2 tap1 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl12 tap1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xdc6 tap6 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds the taps against the second harmonic
xdc7 tap7 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdc9 tap9 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdc11 tap11 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends vco_core
