* tank to CMOS clock buffer

.subckt vco_buf in out pd vddd vssd

* couple the tank node
xcc in ac sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ about 60 fF, ten times the first stage input
cbottom in vssd 1.9f  $ MIM bottom-plate parasitic (estimate), placed on the tank side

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
xr1 ac amp1 vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xclr1 ac pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the input to ground in power-down
xs1n amp1 ac vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ fanout one to the next stage
xs1p amp1 ac head1 vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ PMOS twice NMOS in the first pair, for gain at small swing
xs1h head1 pd vddd vddd sky130_fd_pr__pfet_01v8 w=22.4 l=0.15 nf=4 ad=4.872 as=4.872 pd=35.34 ps=35.34  $ header, eight times the PMOS, opens in power-down
xoff1 amp1 pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the output low in power-down

xs2n amp2 amp1 vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ same ratio as the stage before, so the trip points match
xs2p amp2 amp1 head2 vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ same ratio as the stage before
xs2h head2 vssd vddd vddd sky130_fd_pr__pfet_01v8 w=22.4 l=0.15 nf=4 ad=4.872 as=4.872 pd=35.34 ps=35.34  $ header, eight times the PMOS, always on

* second gain pair
xc3 amp2 ac3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
cb3 amp2 vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
xr3 ac3 amp3 vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xclr3 ac3 pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the input to ground in power-down
xs3n amp3 ac3 vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ fanout one, gain about 1.5 at ss
xs3p amp3 ac3 head3 vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ trip point near mid-supply
xs3h head3 pd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ header, eight times the PMOS, opens in power-down
xoff3 amp3 pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the output low in power-down

xs4n amp4 amp3 vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ same ratio as the stage before, so the trip points match
xs4p amp4 amp3 head4 vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ same ratio as the stage before
xs4h head4 vssd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ header, eight times the PMOS, always on

* third gain pair
xc5 amp4 ac5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
cb5 amp4 vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
xr5 ac5 amp5 vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xclr5 ac5 pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the input to ground in power-down
xs5n amp5 ac5 vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ fanout one
xs5p amp5 ac5 head5 vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ trip point near mid-supply
xs5h head5 pd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ header, eight times the PMOS, opens in power-down
xoff5 amp5 pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the output low in power-down

xs6n amp6 amp5 vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ same ratio as the stage before, so the trip points match
xs6p amp6 amp5 head6 vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ same ratio as the stage before
xs6h head6 vssd vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=6.09 as=6.09 pd=43.74 ps=43.74  $ header, eight times the PMOS, always on

* output pair
xc7 amp6 ac7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ about 32 fF, three times the next input
cb7 amp6 vssd 1.2f  $ MIM bottom-plate parasitic (estimate)
xr7 ac7 amp7 vssd sky130_fd_pr__res_high_po w=0.35 l=15  $ about 16 kohm, settles the bias within 4 ns of a start at ss
xclr7 ac7 pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls the input to ground in power-down
xs7n amp7b ac7 vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the output stage at fanout two
xs7p amp7 ac7 head7 vddd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78  $ trip point near mid-supply
xs7h head7 pd vddd vddd sky130_fd_pr__pfet_01v8 w=36.8 l=0.15 nf=4 ad=8.004 as=8.004 pd=56.94 ps=56.94  $ header, eight times the PMOS, opens in power-down
xoff7 amp7 pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds both predriver nodes low in power-down
xsplit amp7 amp7b vssd sky130_fd_pr__res_high_po w=0.69 l=1  $ about 960 ohm, delays the turn-off of each output device by about 8 ps

xs8n drive amp7 vssd vssd sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36  $ sets the duty cycle to 50 % at 5.4 GHz over the corners
xs8p drive amp7b head8 vddd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=2 ad=2.784 as=2.784 pd=20.36 ps=20.36  $ drives 13 fF of qdiv clock input through the series resistor
xs8h head8 pd vddd vddd sky130_fd_pr__pfet_01v8 w=76.8 l=0.15 nf=4 ad=16.704 as=16.704 pd=116.94 ps=116.94  $ header, eight times the PMOS, opens in power-down
xseries drive out vssd sky130_fd_pr__res_high_po w=1.41 l=1.5  $ about 620 ohm, full swing into qdiv at 5.7 GHz at ss and under 1.94 V at ff
xoff8 out pd vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the output low in power-down

.ends vco_buf
