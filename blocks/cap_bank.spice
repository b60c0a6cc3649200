* switched capacitor bank

.subckt cap_bank tank_p tank_n b0 b1 b2 b3 vbank vdda vssa
* vdda is not used here. The inverters and their n-well sit on vbank, which keeps every
* gate in the bank under 1.95 V.

* switch bias inverters
xip0 s0 b0 vbank vbank sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 10 kOhm loads only
xin0 s0 b0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip1 s1 b1 vbank vbank sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 s1 b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip2 s2 b2 vbank vbank sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 s2 b2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip3 s3 b3 vbank vbank sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 s3 b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 0, 1 unit slice
xca1 tank_p sp1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 33 fF unit, one band step of about 38 MHz
xcb1 tank_n sn1 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa1 sp1 vssa 1.7f $ bottom plate, estimated at 5 % of the MIM
cpb1 sn1 vssa 1.7f
xrg1 b0 g1 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1 $ lets the gate ride the common-mode ripple of an on switch
xs1 sp1 g1 sn1 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ Ron about 64 Ohm, a slice Q near 30 at 5 GHz
xra1 sp1 s0 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1 $ 10 kOhm bias
xrb1 sn1 s0 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1

* bit 1, 2 unit slices
xca2 tank_p sp2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb2 tank_n sn2 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa2 sp2 vssa 1.7f
cpb2 sn2 vssa 1.7f
xrg2 b1 g2 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs2 sp2 g2 sn2 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra2 sp2 s1 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb2 sn2 s1 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xca3 tank_p sp3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb3 tank_n sn3 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa3 sp3 vssa 1.7f
cpb3 sn3 vssa 1.7f
xrg3 b1 g3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs3 sp3 g3 sn3 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra3 sp3 s1 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb3 sn3 s1 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1

* bit 2, 4 unit slices
xca4 tank_p sp4 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb4 tank_n sn4 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa4 sp4 vssa 1.7f
cpb4 sn4 vssa 1.7f
xrg4 b2 g4 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs4 sp4 g4 sn4 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra4 sp4 s2 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb4 sn4 s2 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xca5 tank_p sp5 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb5 tank_n sn5 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa5 sp5 vssa 1.7f
cpb5 sn5 vssa 1.7f
xrg5 b2 g5 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs5 sp5 g5 sn5 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra5 sp5 s2 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb5 sn5 s2 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xca6 tank_p sp6 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb6 tank_n sn6 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa6 sp6 vssa 1.7f
cpb6 sn6 vssa 1.7f
xrg6 b2 g6 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs6 sp6 g6 sn6 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra6 sp6 s2 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb6 sn6 s2 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xca7 tank_p sp7 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb7 tank_n sn7 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa7 sp7 vssa 1.7f
cpb7 sn7 vssa 1.7f
xrg7 b2 g7 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs7 sp7 g7 sn7 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra7 sp7 s2 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb7 sn7 s2 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1

* bit 3, 8 unit slices
xca8 tank_p sp8 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb8 tank_n sn8 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa8 sp8 vssa 1.7f
cpb8 sn8 vssa 1.7f
xrg8 b3 g8 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs8 sp8 g8 sn8 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra8 sp8 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb8 sn8 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xca9 tank_p sp9 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb9 tank_n sn9 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa9 sp9 vssa 1.7f
cpb9 sn9 vssa 1.7f
xrg9 b3 g9 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs9 sp9 g9 sn9 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra9 sp9 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb9 sn9 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xca10 tank_p sp10 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb10 tank_n sn10 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa10 sp10 vssa 1.7f
cpb10 sn10 vssa 1.7f
xrg10 b3 g10 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs10 sp10 g10 sn10 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra10 sp10 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb10 sn10 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xca11 tank_p sp11 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb11 tank_n sn11 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa11 sp11 vssa 1.7f
cpb11 sn11 vssa 1.7f
xrg11 b3 g11 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs11 sp11 g11 sn11 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra11 sp11 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb11 sn11 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xca12 tank_p sp12 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb12 tank_n sn12 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa12 sp12 vssa 1.7f
cpb12 sn12 vssa 1.7f
xrg12 b3 g12 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs12 sp12 g12 sn12 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra12 sp12 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb12 sn12 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xca13 tank_p sp13 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb13 tank_n sn13 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa13 sp13 vssa 1.7f
cpb13 sn13 vssa 1.7f
xrg13 b3 g13 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs13 sp13 g13 sn13 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra13 sp13 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb13 sn13 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xca14 tank_p sp14 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb14 tank_n sn14 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa14 sp14 vssa 1.7f
cpb14 sn14 vssa 1.7f
xrg14 b3 g14 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs14 sp14 g14 sn14 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra14 sp14 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb14 sn14 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xca15 tank_p sp15 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
xcb15 tank_n sn15 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
cpa15 sp15 vssa 1.7f
cpb15 sn15 vssa 1.7f
xrg15 b3 g15 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xs15 sp15 g15 sn15 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xra15 sp15 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
xrb15 sn15 s3 vssa sky130_fd_pr__res_high_po w=0.35 l=9.1
.ends cap_bank
