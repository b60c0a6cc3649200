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
xcf1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ 0.216 pF, centres the band plan on 5 GHz
xcf2 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ mirror of xcf1
cbf1 tank_n vssa 11f $ bottom plate of xcf1, estimated at 5 % of the MIM
cbf2 tank_p vssa 11f $ bottom plate of xcf2, estimated at 5 % of the MIM

* varactors
* Five nfet_01v8 pieces a side, AC-coupled to the tank, with gates on taps of a vdda ladder so
* that their sum tunes evenly over 0.40 to 1.30 V at both ends of the temperature range. The two
* low pieces keep a grounded body, because with the body on vtune they would reach accumulation at
* the top of the window. The three high pieces sit in an isolated p-well tied to vtune, so that a
* gate bias near vdda stays inside the oxide limit.
xvp1 vtune gp1 vtune vssa sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 101 fF of oxide, tunes around vtune 0.50 V at tt
xvp2 vtune gp2 vtune vssa sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=4 ad=3.045 as=3.045 pd=22.74 ps=22.74 $ 59 fF, around 0.55 V. Tap 16 would overstress its oxide at ff
xvp3 vtune gp3 vtune vtune sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=4 ad=3.045 as=3.045 pd=22.74 ps=22.74 $ 59 fF, around 0.75 V, fills the gap that opens at -40 C
xvp4 vtune gp4 vtune vtune sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74 $ 50 fF, around 0.95 V
xvp5 vtune gp5 vtune vtune sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=8 ad=9.062 as=9.062 pd=65.4 ps=65.4 $ 210 fF, around 1.1 V. Tap 23 would overstress its oxide at ff and vtune 0.40 V
xvn1 vtune gn1 vtune vssa sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ mirror of xvp1
xvn2 vtune gn2 vtune vssa sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=4 ad=3.045 as=3.045 pd=22.74 ps=22.74 $ mirror of xvp2
xvn3 vtune gn3 vtune vtune sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=4 ad=3.045 as=3.045 pd=22.74 ps=22.74 $ mirror of xvp3
xvn4 vtune gn4 vtune vtune sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74 $ mirror of xvp4
xvn5 vtune gn5 vtune vtune sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=8 ad=9.062 as=9.062 pd=65.4 ps=65.4 $ mirror of xvp5
cwv vtune vdda 60f $ varactor p-well to deep n-well, 120 um2

* coupling capacitors, bottom plate on the gate
xcp1 tank_p gp1 sky130_fd_pr__cap_mim_m3_1 w=14.06 l=14.06 $ 403 fF, four times its varactor, passes about 80 % of the swing to the gate
xcp2 tank_p gp2 sky130_fd_pr__cap_mim_m3_1 w=10.74 l=10.74 $ 235 fF
xcp3 tank_p gp3 sky130_fd_pr__cap_mim_m3_1 w=10.74 l=10.74 $ 235 fF
xcp4 tank_p gp4 sky130_fd_pr__cap_mim_m3_1 w=9.94 l=9.94 $ 202 fF
xcp5 tank_p gp5 sky130_fd_pr__cap_mim_m3_1 w=20.29 l=20.29 $ 840 fF
xcn1 tank_n gn1 sky130_fd_pr__cap_mim_m3_1 w=14.06 l=14.06
xcn2 tank_n gn2 sky130_fd_pr__cap_mim_m3_1 w=10.74 l=10.74
xcn3 tank_n gn3 sky130_fd_pr__cap_mim_m3_1 w=10.74 l=10.74
xcn4 tank_n gn4 sky130_fd_pr__cap_mim_m3_1 w=9.94 l=9.94
xcn5 tank_n gn5 sky130_fd_pr__cap_mim_m3_1 w=20.29 l=20.29
cbp1 gp1 vssa 20f $ bottom plate, estimated at 5 % of the MIM
cbp2 gp2 vssa 12f
cbp3 gp3 vssa 12f
cbp4 gp4 vssa 10f
cbp5 gp5 vssa 42f
cbn1 gn1 vssa 20f
cbn2 gn2 vssa 12f
cbn3 gn3 vssa 12f
cbn4 gn4 vssa 10f
cbn5 gn5 vssa 42f

* gate bias resistors, scaled to the piece so that each gate settles in about 6 ns
xrp1 gp1 tap14 vssa sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 11.4 kOhm
xrp2 gp2 tap15 vssa sky130_fd_pr__res_high_po w=0.35 l=18.79 $ 19.6 kOhm
xrp3 gp3 tap17 vssa sky130_fd_pr__res_high_po w=0.35 l=18.79 $ 19.6 kOhm
xrp4 gp4 tap20 vssa sky130_fd_pr__res_high_po w=0.35 l=22.02 $ 22.8 kOhm
xrp5 gp5 tap22 vssa sky130_fd_pr__res_high_po w=0.35 l=4.53 $ 5.5 kOhm
xrn1 gn1 tap14 vssa sky130_fd_pr__res_high_po w=0.35 l=10.5
xrn2 gn2 tap15 vssa sky130_fd_pr__res_high_po w=0.35 l=18.79
xrn3 gn3 tap17 vssa sky130_fd_pr__res_high_po w=0.35 l=18.79
xrn4 gn4 tap20 vssa sky130_fd_pr__res_high_po w=0.35 l=22.02
xrn5 gn5 tap22 vssa sky130_fd_pr__res_high_po w=0.35 l=4.53

* bias ladder, 24 units of 5 kOhm with taps named in 24ths of vdda, 15 uA
xrl1 vdda tap23 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl2 tap23 tap22 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl3 tap22 tap21 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl4 tap21 tap20 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl5 tap20 tap19 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl6 tap19 tap18 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl7 tap18 tap17 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl8 tap17 tap16 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl9 tap16 tap15 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl10 tap15 tap14 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl11 tap14 tap13 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl12 tap13 tap12 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl13 tap12 tap11 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl14 tap11 tap10 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl15 tap10 tap9 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl16 tap9 tap8 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl17 tap8 tap7 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl18 tap7 tap6 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl19 tap6 tap5 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl20 tap5 tap4 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl21 tap4 tap3 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl22 tap3 tap2 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl23 tap2 tap1 vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xrl24 tap1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=4.06
xdc14 tap14 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds the taps against the second harmonic
xdc15 tap15 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdc17 tap17 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdc20 tap20 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdc22 tap22 vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends vco_core
