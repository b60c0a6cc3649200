* tank to CMOS clock buffers, both sides

.subckt vco_buf inp inn ckp ckn pd vddd vssd

* The two sides are the same chain, each driven from its own tank node. The P side carries
* the reasons for each size.

* P side, tank_p to ckp

* couple the tank node
xccp inp acp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ about 60 fF, ten times the first stage input
cbottomp inp vssd 1.9f  $ MIM bottom-plate parasitic (estimate), placed on the tank side

* The signal is coupled again every two stages and each coupled stage biases itself
* through its feedback resistor. A DC-coupled chain longer than two inverters amplifies
* the small trip-point offsets until it saturates at the slow corner. Every inverter has a
* header PMOS of eight times its own PMOS, so all trip points match. The headers of the
* biased stages open in power-down, and their inputs and outputs are then held at ground
* so that no resistor carries current and no stage rests at its trip point. The output
* stage is gated as well, so the clock rests low, which the qdiv reset relies on. The gain
* stages use low-Vt NMOS, because at -40 C on the slow corner the regular devices sit so
* close to threshold at the trip point that the signal shrinks from stage to stage.

* A plain output inverter lifted the clock 0.12 V over vddd at the fast corner: the channel
* charge of the PMOS goes to the output as it turns off at the top of the swing. Two
* resistors hold the clock within 45 mV of the rails at coil Q 12 and the top tail code. The
* split resistor between the predriver drains turns each output device on before the other
* one is off, and the series resistor filters what is left of the kick. A smaller series
* resistor gives more divider margin at ss but a higher clock peak at ff, so both are set
* together against the two limits.

* first gain pair
xr1p acp amp1p vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xclr1p acp pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the input to ground in power-down
xs1np amp1p acp vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ fanout one to the next stage
xs1pp amp1p acp head1p vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ PMOS twice NMOS in the first pair, for gain at small swing
xs1hp head1p pd vddd vddd sky130_fd_pr__pfet_01v8 w=22.4 l=0.15 nf=4 ad=4.872 as=4.872 pd=35.34 ps=35.34  $ header, eight times the PMOS, opens in power-down
xoff1p amp1p pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the output low in power-down

xs2np amp2p amp1p vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ same ratio as the stage before, so the trip points match
xs2pp amp2p amp1p head2p vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ same ratio as the stage before
xs2hp head2p vssd vddd vddd sky130_fd_pr__pfet_01v8 w=22.4 l=0.15 nf=4 ad=4.872 as=4.872 pd=35.34 ps=35.34  $ header, eight times the PMOS, always on

* second gain pair
xc3p amp2p ac3p sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
cb3p amp2p vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
xr3p ac3p amp3p vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xclr3p ac3p pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the input to ground in power-down
xs3np amp3p ac3p vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ fanout one, gain about 1.5 at ss
xs3pp amp3p ac3p head3p vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ trip point near mid-supply
xs3hp head3p pd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ header, eight times the PMOS, opens in power-down
xoff3p amp3p pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the output low in power-down

xs4np amp4p amp3p vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ same ratio as the stage before, so the trip points match
xs4pp amp4p amp3p head4p vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ same ratio as the stage before
xs4hp head4p vssd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ header, eight times the PMOS, always on

* third gain pair
xc5p amp4p ac5p sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
cb5p amp4p vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
xr5p ac5p amp5p vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xclr5p ac5p pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the input to ground in power-down
xs5np amp5p ac5p vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ fanout one
xs5pp amp5p ac5p head5p vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ trip point near mid-supply
xs5hp head5p pd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ header, eight times the PMOS, opens in power-down
xoff5p amp5p pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the output low in power-down

xs6np amp6p amp5p vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ same ratio as the stage before, so the trip points match
xs6pp amp6p amp5p head6p vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ same ratio as the stage before
xs6hp head6p vssd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ header, eight times the PMOS, always on

* output pair
xc7p amp6p ac7p sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
cb7p amp6p vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
xr7p ac7p amp7p vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xclr7p ac7p pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the input to ground in power-down
xs7np amp7bp ac7p vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the output stage at fanout two
xs7pp amp7p ac7p head7p vddd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ trip point near mid-supply
xs7hp head7p pd vddd vddd sky130_fd_pr__pfet_01v8 w=36.8 l=0.15 nf=4 ad=8.004 as=8.004 pd=56.94 ps=56.94  $ header, eight times the PMOS, opens in power-down
xoff7p amp7p pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds both predriver nodes low in power-down
xsplitp amp7p amp7bp vssd sky130_fd_pr__res_high_po w=0.69 l=1  $ about 960 ohm, delays the turn-off of each output device by about 8 ps

xs8np drivep amp7p vssd vssd sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36  $ sets the duty cycle to 50 % at 5.4 GHz over the corners
xs8pp drivep amp7bp head8p vddd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36  $ drives 13 fF of qdiv clock input through the series resistor
xs8hp head8p pd vddd vddd sky130_fd_pr__pfet_01v8 w=76.8 l=0.15 nf=4 ad=16.704 as=16.704 pd=116.94 ps=116.94  $ header, eight times the PMOS, opens in power-down
xseriesp drivep ckp vssd sky130_fd_pr__res_high_po w=1.41 l=1.5  $ about 620 ohm, full swing into qdiv at 5.7 GHz at ss and under 1.94 V at ff
xoff8p ckp pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the output low in power-down

* N side, tank_n to ckn

xccn inn acn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ as on the P side
cbottomn inn vssd 1.9f  $ as on the P side

xr1n acn amp1n vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ as on the P side
xclr1n acn pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as on the P side
xs1nn amp1n acn vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as on the P side
xs1pn amp1n acn head1n vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ as on the P side
xs1hn head1n pd vddd vddd sky130_fd_pr__pfet_01v8 w=22.4 l=0.15 nf=4 ad=4.872 as=4.872 pd=35.34 ps=35.34  $ as on the P side
xoff1n amp1n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as on the P side

xs2nn amp2n amp1n vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as on the P side
xs2pn amp2n amp1n head2n vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ as on the P side
xs2hn head2n vssd vddd vddd sky130_fd_pr__pfet_01v8 w=22.4 l=0.15 nf=4 ad=4.872 as=4.872 pd=35.34 ps=35.34  $ as on the P side

xc3n amp2n ac3n sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ as on the P side
cb3n amp2n vssd 1.2f  $ as on the P side
xr3n ac3n amp3n vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ as on the P side
xclr3n ac3n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as on the P side
xs3nn amp3n ac3n vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as on the P side
xs3pn amp3n ac3n head3n vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ as on the P side
xs3hn head3n pd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ as on the P side
xoff3n amp3n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as on the P side

xs4nn amp4n amp3n vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as on the P side
xs4pn amp4n amp3n head4n vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ as on the P side
xs4hn head4n vssd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ as on the P side

xc5n amp4n ac5n sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ as on the P side
cb5n amp4n vssd 1.2f  $ as on the P side
xr5n ac5n amp5n vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ as on the P side
xclr5n ac5n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as on the P side
xs5nn amp5n ac5n vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as on the P side
xs5pn amp5n ac5n head5n vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ as on the P side
xs5hn head5n pd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ as on the P side
xoff5n amp5n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as on the P side

xs6nn amp6n amp5n vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as on the P side
xs6pn amp6n amp5n head6n vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ as on the P side
xs6hn head6n vssd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ as on the P side

xc7n amp6n ac7n sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ as on the P side
cb7n amp6n vssd 1.2f  $ as on the P side
xr7n ac7n amp7n vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ as on the P side
xclr7n ac7n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as on the P side
xs7nn amp7bn ac7n vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as on the P side
xs7pn amp7n ac7n head7n vddd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ as on the P side
xs7hn head7n pd vddd vddd sky130_fd_pr__pfet_01v8 w=36.8 l=0.15 nf=4 ad=8.004 as=8.004 pd=56.94 ps=56.94  $ as on the P side
xoff7n amp7n pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as on the P side
xsplitn amp7n amp7bn vssd sky130_fd_pr__res_high_po w=0.69 l=1  $ as on the P side

xs8nn driven amp7n vssd vssd sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36  $ as on the P side
xs8pn driven amp7bn head8n vddd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36  $ as on the P side
xs8hn head8n pd vddd vddd sky130_fd_pr__pfet_01v8 w=76.8 l=0.15 nf=4 ad=16.704 as=16.704 pd=116.94 ps=116.94  $ as on the P side
xseriesn driven ckn vssd sky130_fd_pr__res_high_po w=1.41 l=1.5  $ as on the P side
xoff8n ckn pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as on the P side

.ends vco_buf
