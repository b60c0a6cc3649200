* output gate pulse bench: gating and bypass switches on the drawn gate alone

* The script adds the include lines (corner, the drawn gate and the lane buffer's schematic)
* and sets the event times.
* Each phase is a ramp through the source impedance of a qdiv output.

.param max_step=10p period=400p phase_edge=40p r_phase=250 phase_start=0.3n
.param ref_first=1.6n ref_period=6.4n ref_edge=50p edge=40p r_control=1k
.param release=0.5n stop=20n
.param close_1=4n open_1=6n close_2=8n open_2=10n close_3=12n open_3=14n close_4=16n open_4=18n
.param request_1=30n leave_1=40n request_2=50n leave_2=60n request_3=70n leave_3=80n
.param request_4=90n leave_4=100n
.param shift_2=0 from_2=100 shift_3=0 from_3=100 shift_4=0 from_4=100

* supply
vsupply vddd 0 {vdd}
vground vssd 0 0

* quadrature phases in the order I, Q, Ib, Qb
vi i_source 0 pulse(0 {vdd} {phase_start} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
vq q_source 0 pulse(0 {vdd} {phase_start+period/4} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
vib ib_source 0 pulse(0 {vdd} {phase_start+period/2} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
vqb qb_source 0 pulse(0 {vdd} {phase_start+3*period/4} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
ri i_source i {r_phase}
rq q_source q {r_phase}
rib ib_source ib {r_phase}
rqb qb_source qb {r_phase}

* reference with its routing, moved against the phases while the PLL side runs
.func shift(k) {shift_2*(k >= from_2) + shift_3*(k >= from_3) + shift_4*(k >= from_4)}
.func up(k) {ref_first + k*ref_period + shift(k) - ref_edge/2}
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
+ {up(10)} 0 {up(10)+ref_edge} {vdd} {down(10)} {vdd} {down(10)+ref_edge} 0
+ {up(11)} 0 {up(11)+ref_edge} {vdd} {down(11)} {vdd} {down(11)+ref_edge} 0
+ {up(12)} 0 {up(12)+ref_edge} {vdd} {down(12)} {vdd} {down(12)+ref_edge} 0
+ {up(13)} 0 {up(13)+ref_edge} {vdd} {down(13)} {vdd} {down(13)+ref_edge} 0
+ {up(14)} 0 {up(14)+ref_edge} {vdd} {down(14)} {vdd} {down(14)+ref_edge} 0
+ {up(15)} 0 {up(15)+ref_edge} {vdd} {down(15)} {vdd} {down(15)+ref_edge} 0
+ {up(16)} 0 {up(16)+ref_edge} {vdd} {down(16)} {vdd} {down(16)+ref_edge} 0
+ {up(17)} 0 {up(17)+ref_edge} {vdd} {down(17)} {vdd} {down(17)+ref_edge} 0)
rref ref_source ref 100
cw_ref ref vssd 40f

* gate_en asserted, then closed and opened four times
vgate_en gate_en_source 0 pwl(0 {vdd}
+ {close_1} {vdd} {close_1+edge} 0 {open_1} 0 {open_1+edge} {vdd}
+ {close_2} {vdd} {close_2+edge} 0 {open_2} 0 {open_2+edge} {vdd}
+ {close_3} {vdd} {close_3+edge} 0 {open_3} 0 {open_3+edge} {vdd}
+ {close_4} {vdd} {close_4+edge} 0 {open_4} 0 {open_4+edge} {vdd})
rgate_en gate_en_source gate_en {r_control}

* four bypass requests
vbypass bypass_source 0 pwl(0 0
+ {request_1} 0 {request_1+edge} {vdd} {leave_1} {vdd} {leave_1+edge} 0
+ {request_2} 0 {request_2+edge} {vdd} {leave_2} {vdd} {leave_2+edge} 0
+ {request_3} 0 {request_3+edge} {vdd} {leave_3} {vdd} {leave_3+edge} 0
+ {request_4} 0 {request_4+edge} {vdd} {leave_4} {vdd} {leave_4+edge} 0)
rbypass bypass_source bypass {r_control}

* oscillator running, gate released from power-down
vrun run_source 0 {vdd}
rrun run_source run {r_control}
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
rpd pd_source pd {r_control}

* drawn gate
xgate i q ib qb ref gate_en bypass run pd oi oq oib oqb vddd vssd outgate

* 200 um of wire and four lane buffers on each output
cw_oi oi vssd 20f
cw_oq oq vssd 20f
cw_oib oib vssd 20f
cw_oqb oqb vssd 20f
xlane_i0 oi lane_i0 vddd vssd lane
xlane_i1 oi lane_i1 vddd vssd lane
xlane_i2 oi lane_i2 vddd vssd lane
xlane_i3 oi lane_i3 vddd vssd lane
xlane_q0 oq lane_q0 vddd vssd lane
xlane_q1 oq lane_q1 vddd vssd lane
xlane_q2 oq lane_q2 vddd vssd lane
xlane_q3 oq lane_q3 vddd vssd lane
xlane_ib0 oib lane_ib0 vddd vssd lane
xlane_ib1 oib lane_ib1 vddd vssd lane
xlane_ib2 oib lane_ib2 vddd vssd lane
xlane_ib3 oib lane_ib3 vddd vssd lane
xlane_qb0 oqb lane_qb0 vddd vssd lane
xlane_qb1 oqb lane_qb1 vddd vssd lane
xlane_qb2 oqb lane_qb2 vddd vssd lane
xlane_qb3 oqb lane_qb3 vddd vssd lane

* lane buffer with its sampler and wire branch lumped
* Only the buffer's input loads the gate, so the 40 fF sampler and the 25 fF branch are
* one capacitor here.
.subckt lane in out vddd vssd
xbuf in out vddd vssd lane_buf
cload out vssd 65f
.ends lane

* Use KLU and device bypass, as the gate bench does.
.options method=trap klu bypass=1
.tran 1p {stop} 0 {max_step}

.control
save v(oi) v(oq) v(oib) v(oqb) v(ref) v(i) v(q) v(ib) v(qb)
run
wrdata pulse.txt v(oi) v(oq) v(oib) v(oqb) v(ref) v(i) v(q) v(ib) v(qb)
.endc

.end
