noise_pin: small-signal capacitance of the oscillator's tuning pin

.param band=8 tail=5 vtune=0.85

xosc tank_p tank_n noise_vco band={band} tail={tail} vtune={vtune} short=0 tune_ac=1

* the feed's own MIM alone, to take off the total
vmim mim_top 0 dc {vtune} ac 1
xmim mim_top 0 sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1

* The feed's 1 kOhm in series leaves the total low by (wRC)^2, under 1e-4 at 1 MHz.
.control
ac lin 1 1e6 1e6
let total = abs(imag(i(v.xosc.vtune)))/(2*pi*1e6)
let feed = abs(imag(i(vmim)))/(2*pi*1e6)
let pin = real(total - feed)
echo "pin_capacitance = $&pin"
.endc
.end
