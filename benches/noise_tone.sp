noise_tone: free-running oscillator with a 1 MHz tone on one varactor gate's bias

.param band=5 tail=5 vtune=0.798 tone=0.25u stop=1.1u step=4p

xosc tank_p tank_n noise_vco band={band} tail={tail} vtune={vtune} short=0

* start the tank with one large differential kick
istart tank_n tank_p pulse(0 3m 10p 20p 20p 100p 1)

* tone current into the gate node, so its bias network sets the tone's voltage as it sets the noise's
itone 0 xosc.xvco.xcore.gp5 sin(0 {tone} 1meg)

.options klu method=trap reltol=1e-3
.tran {step} {stop} 0 {step}

.control
set filetype=binary
save v(tank_p) v(tank_n) v(xosc.xvco.xcore.gp5)
run
write noise_tone.raw
.endc
.end
