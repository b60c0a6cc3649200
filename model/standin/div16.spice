* behavioural divide-by-16 stand-in

.subckt div16 clk div_rst pd fb cclk vddd vssd
.model tobit adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model toanalog dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.model toggle d_tff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aclock [clk div_rst pd vddd vssd] [dclk drst dpd dhigh dlow] tobit
aclear [drst dpd] dclear either
* ripple count on falling edges, so fb rises after 8 clk cycles
ainv dclk dclkb invert
a0 dhigh dclkb dlow dclear q0 q0b toggle
a1 dhigh q0b dlow dclear q1 q1b toggle
a2 dhigh q1b dlow dclear q2 q2b toggle
a3 dhigh q2b dlow dclear q3 q3b toggle
a4 dhigh q3b dlow dclear q4 q4b toggle
aout [q3 q4] [fb cclk] toanalog
.ends div16
