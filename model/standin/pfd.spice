* behavioural phase detector stand-in

.subckt pfd ref fb rst up upb dn dnb vddd vssd
.model tobit adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model toanalog dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.model flop d_dff(clk_delay=100e-12 set_delay=100e-12 reset_delay=100e-12 rise_delay=1e-12 fall_delay=1e-12)
.model both d_and(rise_delay=200e-12 fall_delay=20e-12)
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
ain [ref fb rst vddd vssd] [dref dfb drst done dzero] tobit
aup done dref dzero dclear dup dupb flop
adn done dfb dzero dclear ddn ddnb flop
aand [dup ddn] dboth both
aclr [dboth drst] dclear either
aout [dup dupb ddn ddnb] [up upb dn dnb] toanalog
.ends pfd
