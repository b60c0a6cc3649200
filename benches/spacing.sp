* quadrature divider spacing on its own

* The script adds the include lines: corner, cells, benches/div16_input.spice.
.param freq=5.0e9 edge=40p rsource=560 t_clock=0.2n t_stop=4.4n max_step=2p
.csparam t_stop={t_stop} max_step={max_step}

* supply
vsupply vddd 0 {vdd}
vground vssd 0 0

* Clock edges as vco_buf gives them, through its series resistor. The edge and resistance
* give the 60 ps rise and the 25 to 1805 mV swing that the buffer gives qdiv in the divider
* bench at typical. Both clocks rest low until t_clock, as in power-down.
vckp ckp_source 0 pulse(0 {vdd} {t_clock} {edge} {edge} {0.5/freq-edge} {1/freq})
vckn ckn_source 0 pulse(0 {vdd} {t_clock+0.5/freq} {edge} {edge} {0.5/freq-edge} {1/freq})
rckp ckp_source ckp {rsource}
rckn ckn_source ckn {rsource}

* reset released while the clocks rest low
vrst rst_source 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
rrst rst_source rst 100

* divider
xqdiv ckp ckn rst i q ib qb vddd vssd qdiv

* 150 um of wire on each phase to the next stages, estimated
cw_i i vssd 15f
cw_q q vssd 15f
cw_ib ib vssd 15f
cw_qb qb vssd 15f

* next stages: div16's input on i, and the output gate open in PLL mode
xdiv16 i vddd vssd div16_input
vgate_en gate_en 0 {vdd}
vbypass bypass 0 0
vrun run 0 {vdd}
vpd pd 0 0
vref ref 0 0
xgate i q ib qb ref gate_en bypass run pd oi oq oib oqb vddd vssd outgate

* 200 um of wire on each gate output to the lane buffer row
cw_oi oi vssd 20f
cw_oq oq vssd 20f
cw_oib oib vssd 20f
cw_oqb oqb vssd 20f

.ic v(ckp)=0 v(ckn)=0
.options method=trap gminsteps=20
.control
set num_threads=1
save ckp ckn i q ib qb
tran 1p $&t_stop 0 $&max_step
wrdata spacing.txt v(ckp) v(ckn) v(i) v(q) v(ib) v(qb)
.endc
.end
