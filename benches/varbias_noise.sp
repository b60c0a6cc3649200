varbias_noise: varactor bias network noise and supply pushing at the lock point

.param band=8 tail=5 vtune=0.85 f0=5e9 fm=1e6
.param gain1=1 gain2=1 gain3=1 gain4=1 gain5=1
.csparam f0={f0}
.csparam fm={fm}

xosc tank_p tank_n noise_vco band={band} tail={tail} vtune={vtune} short=0

* frequency deviation in Hz from the ten gate voltages, each gain in Hz/V a gate
bdeviation deviation 0 v = {gain1}*(v(xosc.xvco.xcore.gp1) + v(xosc.xvco.xcore.gn1))
+ + {gain2}*(v(xosc.xvco.xcore.gp2) + v(xosc.xvco.xcore.gn2))
+ + {gain3}*(v(xosc.xvco.xcore.gp3) + v(xosc.xvco.xcore.gn3))
+ + {gain4}*(v(xosc.xvco.xcore.gp4) + v(xosc.xvco.xcore.gn4))
+ + {gain5}*(v(xosc.xvco.xcore.gp5) + v(xosc.xvco.xcore.gn5))

* hold the tank at AC and sense the differential current into the holds
* The holds are open at DC, so the operating point is the oscillator's own.
vsense_p tank_p hold_p 0
chold_p hold_p 0 1u
vsense_n tank_n hold_n 0
chold_n hold_n 0 1u
bsense sense 0 v = 0.5*(i(vsense_p) - i(vsense_n))

* noise needs an input source with an AC value
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0

.control
set filetype=ascii

* read the network at the offset and at the carrier
* A single-point noise run makes no integrated plot, so its spectra are noise1 and noise2.
noise v(deviation) vinput lin 1 $&fm $&fm 1
setplot noise1
write varbias_offset.raw
setplot const
noise v(sense) vinput lin 1 $&f0 $&f0 1
setplot noise2
write varbias_carrier.raw
setplot const

* push the supply pin
alter @v.xosc.vsupply_a[acmag] = 1
ac lin 1 10k 10k
let push_dc = abs(v(deviation)/v(xosc.vdda))
echo "push_dc = $&push_dc"
ac lin 1 $&fm $&fm
let push_offset = abs(v(deviation)/v(xosc.vdda))
echo "push_offset = $&push_offset"
.endc
.end
