* model fit: small-signal capacitance of the oscillator's tuning pin

.param band=6 tail=5 vtune=0.85

* codes held
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*floor(band/8)}
vtail0 tail0 0 {vdd*(tail-2*floor(tail/2))}
vtail1 tail1 0 {vdd*(floor(tail/2)-2*floor(tail/4))}
vtail2 tail2 0 {vdd*floor(tail/4)}
vdivide divide 0 0

* drive the pin alone
vtune vtune 0 dc {vtune} ac 1
xfixture band0 band1 band2 band3 tail0 tail1 tail2 vtune divide ckp tank_p amp_ok amp_high i pd vddd vssd
+ model_osc_fixture

.control
ac lin 1 1meg 1meg
let pin_cap = abs(imag(i(vtune)))/(2*pi*1meg)
let value = real(pin_cap)
echo "pin_cap_f = $&value"
.endc
.end
