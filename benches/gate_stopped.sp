* output gate bench: reference bypass with the oscillator stopped

* The script adds the include lines: corner, cells, benches/package.spice, benches/gate_fixture.sp.
* Event times are in the deck's own time, which starts after the warm-up.

.param warm=2n max_step=20p edge=40p
.param ref_first=2n ref_period=6.4n ref_edge=50p
.param release=0.1n request=1n leave=13.8193n stop=22.5n

* tank nodes at rest
vtank_p tank_p_source 0 {vdd}
vtank_n tank_n_source 0 {vdd}

* reference
vref ref_source 0 pulse(0 {vdd} {warm+ref_first-ref_edge/2} {ref_edge} {ref_edge}
+ {ref_period/2-ref_edge} {ref_period})

* gate_en asserted, run low, one bypass request
vgate_en gate_en_source 0 0
vrun run_source 0 {vdd}
vbypass bypass_source 0 pwl(0 {vdd}
+ {warm+request} {vdd} {warm+request+edge} 0 {warm+leave} 0 {warm+leave+edge} {vdd})

* gate held in power-down through the warm-up, dividers for the first 0.1 ns
* Nothing here waits for the dividers' bias, because run low keeps the PLL side cleared,
* so the warm-up is shorter than in gate.sp.
vpd pd_source 0 pwl(0 0 {warm+release} 0 {warm+release+edge} {vdd})
vpd_div pd_div_source 0 pwl(0 0 100p 0 {100p+edge} {vdd})

* Only the 156.25 MHz reference moves, so the step is twice that of gate.sp. Device bypass
* moves the slow reference edges at the lanes by up to 9 ps at ss_1v71_125C, on pulses of
* 3 ns, and saves over a third of the CPU.
.options method=trap klu bypass=1
.tran 1p {warm+stop} 0 {max_step}

.control
save v(clk_i0) v(clk_i1) v(clk_i2) v(clk_i3) v(clk_q0) v(clk_q1) v(clk_q2) v(clk_q3)
+ v(clk_ib0) v(clk_ib1) v(clk_ib2) v(clk_ib3) v(clk_qb0) v(clk_qb1) v(clk_qb2) v(clk_qb3)
+ v(oi) v(oq) v(oib) v(oqb) v(ref) i(vmeter) v(vgate) v(ckp) v(ckn) v(i) v(q) v(ib) v(qb) i(vdiv)
run
let divider_current = -i(vdiv)
wrdata gate_stopped.txt v(clk_i0) v(clk_i1) v(clk_i2) v(clk_i3) v(clk_q0) v(clk_q1) v(clk_q2) v(clk_q3)
+ v(clk_ib0) v(clk_ib1) v(clk_ib2) v(clk_ib3) v(clk_qb0) v(clk_qb1) v(clk_qb2) v(clk_qb3)
+ v(oi) v(oq) v(oib) v(oqb) v(ref) i(vmeter) v(vgate) v(ckp) v(ckn) v(i) v(q) v(ib) v(qb) divider_current
.endc

.end
