noise_tone_gain: frequency change per ampere of a 1 MHz tone on one varactor gate, through the sensed bias nodes

.param band=5 tail=5 vtune=0.798

xosc tank_p tank_n noise_vco band={band} tail={tail} vtune={vtune} short=0

* The script adds bias_sense with the noise bench's sensitivities of every sensed node.
itone 0 xosc.xvco.xcore.gp5 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let gain = abs(v(bias_sense))
echo "tone_gain = $&gain"
.endc
.end
