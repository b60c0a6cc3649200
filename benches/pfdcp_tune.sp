pfdcp_tune: oscillator and dividers at three tuning voltages for the detector and pump bench

.param band=8
.param tail=7
.param vtune_a=0.75
.param vtune_b=0.85
.param vtune_c=0.95
.param start=6n
.param release=1n
.param first=4n
.param step=3.5n
.param edge=50p
.csparam stop={start + first + 2*step}

.include $ROOT/benches/pfdcp_fixture.spice

* hold the codes
.param band0={band - 2*floor(band/2)} band1={floor(band/2) - 2*floor(band/4)}
.param band2={floor(band/4) - 2*floor(band/8)} band3={floor(band/8) - 2*floor(band/16)}
.param tail0={tail - 2*floor(tail/2)} tail1={floor(tail/2) - 2*floor(tail/4)} tail2={floor(tail/4) - 2*floor(tail/8)}
vtail0 tail0_source 0 {vdd*tail0}
vtail1 tail1_source 0 {vdd*tail1}
vtail2 tail2_source 0 {vdd*tail2}
vband0 band0_source 0 {vdd*band0}
vband1 band1_source 0 {vdd*band1}
vband2 band2_source 0 {vdd*band2}
vband3 band3_source 0 {vdd*band3}

* step the tuning voltage
* The first point is held longer, because the oscillator starts inside it.
vtune vtune_source 0 pwl(0 {vtune_a} {start + first} {vtune_a} {start + first + 0.2n} {vtune_b}
+ {start + first + step} {vtune_b} {start + first + step + 0.2n} {vtune_c})
rtune vtune_source tune_drive 100

* run the dividers, with div16 released at {release}
vdiv_pd div_pd 0 0
vdiv_rst div_rst_source 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rdiv_rst div_rst_source div_rst 1k
xdiv i div_rst div_pd fb cclk vddd 0 div16

* load fb with the detector's clock pin and its wire
* A capacitor stands for the flip-flop's 2 fF clock pin, since with the detector itself in the deck the
* operating point at ff_1v89_m40C does not converge.
cw_fb fb 0 30f
cw_cclk cclk 0 30f
cpfd_clock fb 0 2f

* guess the bias loop's operating point
* With div16 in the deck, gmin and source stepping fail at ff_1v89_m40C, and ngspice falls back to a
* transient operating point that takes minutes with the tank in the deck. These guesses (the values it
* settles to without div16) let source stepping converge.
.nodeset v(xbias.mirror)=1.18 v(xbias.sense_gate)=1.44 v(xbias.sense)=0.77 v(xbias.out_gate)=0.8

* Start both clocks low as well. With qdiv's low-Vt taper the operating point at ff_1v89_m40C
* no longer converged with the bias guesses alone.
.nodeset v(ckp)=0 v(ckn)=0

.options klu method=trap

.control
set num_threads=1
echo "pfdcp_tune: three tuning points, $&stop s"
save v(ckp) v(fb)
tran 1p $&stop 0 5p
wrdata pfdcp_tune.txt v(ckp) v(fb)
.endc

.end
