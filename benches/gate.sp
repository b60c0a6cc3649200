* output gate bench: power-up, gating, bypass and power-down on the real dividers

* The script adds the include lines: corner, cells, benches/package.spice, benches/gate_fixture.sp.
* Event times are in the deck's own time, which starts after the warm-up.

.param warm=6n max_step=10p edge=40p swing=0.3
.param ref_first=2n ref_period=6.4n ref_edge=50p ref_step=130p step_from=6
.param release=0.1n close_1=4.3944n open_1=6.5472n close_2=8.4889n open_2=10.6416n
.param request_a=13.5n leave_a=26n request_b=39.35n leave_b=52.83n
.param close_3=64.0889n power_down=66.6n wake=68n stop=70n

* tank-like drive at 5.0 GHz about vdd
vtank_p tank_p_source 0 sin({vdd} {swing} 5e9 0 0 0)
vtank_n tank_n_source 0 sin({vdd} {swing} 5e9 0 0 180)

* reference, one edge late by ref_step from rise step_from on
.func up(k) {warm + ref_first + k*ref_period + ref_step*(k >= step_from) - ref_edge/2}
.func down(k) {up(k) + ref_period/2}
vref ref_source 0 pwl(0 0
+ {up(0)} 0 {up(0)+ref_edge} {vdd} {down(0)} {vdd} {down(0)+ref_edge} 0
+ {up(1)} 0 {up(1)+ref_edge} {vdd} {down(1)} {vdd} {down(1)+ref_edge} 0
+ {up(2)} 0 {up(2)+ref_edge} {vdd} {down(2)} {vdd} {down(2)+ref_edge} 0
+ {up(3)} 0 {up(3)+ref_edge} {vdd} {down(3)} {vdd} {down(3)+ref_edge} 0
+ {up(4)} 0 {up(4)+ref_edge} {vdd} {down(4)} {vdd} {down(4)+ref_edge} 0
+ {up(5)} 0 {up(5)+ref_edge} {vdd} {down(5)} {vdd} {down(5)+ref_edge} 0
+ {up(6)} 0 {up(6)+ref_edge} {vdd} {down(6)} {vdd} {down(6)+ref_edge} 0
+ {up(7)} 0 {up(7)+ref_edge} {vdd} {down(7)} {vdd} {down(7)+ref_edge} 0
+ {up(8)} 0 {up(8)+ref_edge} {vdd} {down(8)} {vdd} {down(8)+ref_edge} 0
+ {up(9)} 0 {up(9)+ref_edge} {vdd} {down(9)} {vdd} {down(9)+ref_edge} 0
+ {up(10)} 0 {up(10)+ref_edge} {vdd} {down(10)} {vdd} {down(10)+ref_edge} 0)

* gate_en asserted from the start, then closed and opened twice
vgate_en gate_en_source 0 pwl(0 0
+ {warm+close_1} 0 {warm+close_1+edge} {vdd} {warm+open_1} {vdd} {warm+open_1+edge} 0
+ {warm+close_2} 0 {warm+close_2+edge} {vdd} {warm+open_2} {vdd} {warm+open_2+edge} 0
+ {warm+close_3} 0 {warm+close_3+edge} {vdd})

* two bypass requests
vbypass bypass_source 0 pwl(0 {vdd}
+ {warm+request_a} {vdd} {warm+request_a+edge} 0 {warm+leave_a} 0 {warm+leave_a+edge} {vdd}
+ {warm+request_b} {vdd} {warm+request_b+edge} 0 {warm+leave_b} 0 {warm+leave_b+edge} {vdd})

* oscillator running
vrun run_source 0 0

* gate held in power-down through the warm-up, then powered down again with the dividers
vpd pd_source 0 pwl(0 0 {warm+release} 0 {warm+release+edge} {vdd}
+ {warm+power_down} {vdd} {warm+power_down+edge} 0 {warm+wake} 0 {warm+wake+edge} {vdd})

* dividers held down for the first 0.1 ns only
* With the dividers running the operating point does not converge at ff_1v89_m40C.
vpd_div pd_div_source 0 pwl(0 0 100p 0 {100p+edge} {vdd}
+ {warm+power_down} {vdd} {warm+power_down+edge} 0 {warm+wake} 0 {warm+wake+edge} {vdd})

* KLU gives the same waveforms as Sparse here in two thirds of the CPU. Device bypass moves
* the narrowest pulses by under 0.1 ps at tt and ss and saves another tenth or more.
.options method=trap klu bypass=1
.tran 1p {warm+stop} 0 {max_step}

.control
save v(clk_i0) v(clk_i1) v(clk_i2) v(clk_i3) v(clk_q0) v(clk_q1) v(clk_q2) v(clk_q3)
+ v(clk_ib0) v(clk_ib1) v(clk_ib2) v(clk_ib3) v(clk_qb0) v(clk_qb1) v(clk_qb2) v(clk_qb3)
+ v(oi) v(oq) v(oib) v(oqb) v(ref) i(vmeter) v(vgate) v(ckp) v(ckn) v(i) v(q) v(ib) v(qb) i(vdiv)
run
let divider_current = -i(vdiv)
wrdata gate.txt v(clk_i0) v(clk_i1) v(clk_i2) v(clk_i3) v(clk_q0) v(clk_q1) v(clk_q2) v(clk_q3)
+ v(clk_ib0) v(clk_ib1) v(clk_ib2) v(clk_ib3) v(clk_qb0) v(clk_qb1) v(clk_qb2) v(clk_qb3)
+ v(oi) v(oq) v(oib) v(oqb) v(ref) i(vmeter) v(vgate) v(ckp) v(ckn) v(i) v(q) v(ib) v(qb) divider_current
.endc

.end
