* behavioural quadrature divider stand-in

.subckt qdiv ckp ckn rst i q ib qb vddd vssd
.model tobit adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model toanalog dac_bridge(out_low=0 out_high=1.8 t_rise=15e-12 t_fall=15e-12)
.model flop d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aclock [ckp ckn rst vddd vssd] [dckp dckn drst one zero] tobit
aa dnota dckp zero drst da dnota flop
ab da dckn zero drst dq dnotq flop
aout [da dq dnota dnotq] [i q ib qb] toanalog
.ends qdiv
