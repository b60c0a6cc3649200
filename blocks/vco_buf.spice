* differential tank to clock buffer

.subckt vco_buf inp inn ckp ckn pd vddd vssd

* invert power-down
xpdn pdb pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xpdp pdb pd vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS

* couple the tank
xc1p inp g1p sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ about 60 fF, seven times the pair input
xc1n inn g1n sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ about 60 fF, seven times the pair input
cb1p inp vssd 1.9f  $ MIM bottom-plate parasitic (estimate), placed on the tank side
cb1n inn vssd 1.9f  $ MIM bottom-plate parasitic (estimate), placed on the tank side
xr1p g1p vcm vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm
xr1n g1n vcm vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm

* bias the pair inputs
* The inputs sit near 1.05 V, so the first tail keeps about 0.3 V across it at ss and -40 C.
* In power-down the switch opens the divider and both pairs rest at vddd with no current.
xrt vddd vcm vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm
xrb vcm vb vssd sky130_fd_pr__res_high_po w=0.35 l=22  $ about 23 kohm, sets vcm at 0.6 vddd
xsb vb pdb vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cuts the divider current in power-down

* first current-mode pair
xm1p q1p g1p s1 vssd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 6 mV threshold spread, gain near 2.5 at 5.68 GHz at ss and -40 C
xm1n q1n g1n s1 vssd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ same as its partner
xl1p vddd q1p vssd sky130_fd_pr__res_high_po w=0.69 l=3  $ about 2 kohm load, pole above 8 GHz
xl1n vddd q1n vssd sky130_fd_pr__res_high_po w=0.69 l=3  $ about 2 kohm load, pole above 8 GHz
xt1 s1 t1 vssd sky130_fd_pr__res_high_po w=1.41 l=1.5  $ tail, sets the current from the input common mode
xst1 t1 pdb vssd vssd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cuts the tail in power-down
xx1p q1p q1n x1 vssd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross pair, a sixth of the input pair, well below latching
xx1n q1n q1p x1 vssd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross pair, a sixth of the input pair, well below latching
xtx1 x1 tx1 vssd sky130_fd_pr__res_high_po w=0.69 l=8  $ cross pair tail
xstx1 tx1 pdb vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ opens the cross pair in power-down

* second current-mode pair
xm2p q2p q1p s2 vssd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ same as the first pair
xm2n q2n q1n s2 vssd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ same as the first pair
xl2p vddd q2p vssd sky130_fd_pr__res_high_po w=0.69 l=3  $ about 2 kohm load
xl2n vddd q2n vssd sky130_fd_pr__res_high_po w=0.69 l=3  $ about 2 kohm load
xt2 s2 t2 vssd sky130_fd_pr__res_high_po w=1.41 l=1  $ tail, shorter because the pair sits higher
xst2 t2 pdb vssd vssd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cuts the tail in power-down
xx2p q2p q2n x2 vssd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross pair, a sixth of the input pair
xx2n q2n q2p x2 vssd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross pair, a sixth of the input pair
xtx2 x2 tx2 vssd sky130_fd_pr__res_high_po w=0.69 l=8  $ cross pair tail
xstx2 tx2 pdb vssd vssd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ opens the cross pair in power-down

* Each CMOS pair below is coupled through a MIM and its first stage is biased through its own
* resistor, so trip-point offsets never add up along the chain. In power-down the bias
* switch opens and the input is grounded, so every stage rests at a rail with no current,
* and the output NMOS holds each clock low, which the qdiv reset relies on.

* couple the first CMOS pair
xc3p q2p a3p sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
xc3n q2n a3n sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
cb3p q2p vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
cb3n q2n vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
xr3p a3p r3p vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xr3n a3n r3n vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xb3p r3p pdb p3 vssd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens the bias in power-down
xb3n r3n pdb n3 vssd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens the bias in power-down
xcl3p a3p pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ grounds the input in power-down
xcl3n a3n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ grounds the input in power-down

* first CMOS pair
xs3pn p3 a3p vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ fanout one
xs3pp p3 a3p vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ trip point near mid-supply
xs3nn n3 a3n vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ fanout one
xs3np n3 a3n vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ trip point near mid-supply
xs4pn p4 p3 vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ same ratio as the stage before, so the trip points match
xs4pp p4 p3 vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ same ratio as the stage before
xs4nn n4 n3 vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ same ratio as the stage before, so the trip points match
xs4np n4 n3 vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ same ratio as the stage before

* couple the second CMOS pair
xc5p p4 a5p sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
xc5n n4 a5n sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
cb5p p4 vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
cb5n n4 vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
xr5p a5p r5p vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xr5n a5n r5n vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xb5p r5p pdb p5 vssd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens the bias in power-down
xb5n r5n pdb n5 vssd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens the bias in power-down
xcl5p a5p pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ grounds the input in power-down
xcl5n a5n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ grounds the input in power-down

* second CMOS pair
xs5pn p5 a5p vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ fanout one
xs5pp p5 a5p vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ trip point near mid-supply
xs5nn n5 a5n vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ fanout one
xs5np n5 a5n vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ trip point near mid-supply
xs6pn p6 p5 vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ same ratio as the stage before, so the trip points match
xs6pp p6 p5 vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ same ratio as the stage before
xs6nn n6 n5 vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ same ratio as the stage before, so the trip points match
xs6np n6 n5 vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ same ratio as the stage before

* couple the predriver
xc7p p6 a7p sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
xc7n n6 a7n sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
cb7p p6 vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
cb7n n6 vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
xr7p a7p r7p vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xr7n a7n r7n vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xb7p r7p pdb p7 vssd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens the bias in power-down
xb7n r7n pdb n7 vssd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens the bias in power-down
xcl7p a7p pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ grounds the input in power-down
xcl7n a7n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ grounds the input in power-down

* The clock overshot vddd by 0.12 V at ff with a plain output inverter, because the PMOS
* channel charge reaches the output as it turns off. The split resistor turns each output
* device on before the other is off, and the series resistor filters what is left with the
* qdiv clock input. Both are set together against the margin at ss and the oxide limit at ff.

* predriver with split drains
xs7pn p7b a7p vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the output stage at fanout two
xs7pp p7 a7p vddd vddd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ trip point near mid-supply
xs7nn n7b a7n vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the output stage at fanout two
xs7np n7 a7n vddd vddd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ trip point near mid-supply
xsplitp p7 p7b vssd sky130_fd_pr__res_high_po w=0.69 l=1  $ about 960 ohm, delays the turn-off of each output device by about 8 ps
xsplitn n7 n7b vssd sky130_fd_pr__res_high_po w=0.69 l=1  $ about 960 ohm, delays the turn-off of each output device by about 8 ps

* output stage
xs8pn dp p7 vssd vssd sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36  $ holds ckp low in power-down
xs8pp dp p7b vddd vddd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36  $ drives 13 fF of qdiv clock input through the series resistor
xs8nn dn n7 vssd vssd sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36  $ holds ckn low in power-down
xs8np dn n7b vddd vddd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36  $ drives 13 fF of qdiv clock input through the series resistor
xseriesp dp ckp vssd sky130_fd_pr__res_high_po w=1.41 l=1.5  $ about 620 ohm, full swing into qdiv at 5.7 GHz at ss and under 1.94 V at ff
xseriesn dn ckn vssd sky130_fd_pr__res_high_po w=1.41 l=1.5  $ about 620 ohm, full swing into qdiv at 5.7 GHz at ss and under 1.94 V at ff

.ends vco_buf
