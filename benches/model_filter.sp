* model fit: loop filter admittance

.param vtune=0.85

vtune vtune 0 dc {vtune} ac 1
xfilter vtune 0 loop_filter

.control
ac dec 10 10k 1g
let admittance = -i(vtune)
wrdata model_filter.txt real(admittance) imag(admittance)
.endc
.end
