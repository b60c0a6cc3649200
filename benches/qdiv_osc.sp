* oscillator top frequency for the divider margin

.param vtune_top=1.30 q=10 t_stop=8n t_settle=5.5n
.csparam t_stop={t_stop} t_settle={t_settle}

* supplies through the package
vsupa vdda_pin 0 {vdd}
xpackagea vdda_pin vdda package
vgnda vssa 0 0
xdeca vdda vssa sky130_fd_pr__cap_mim_m3_1 w=224 l=224
vsupd vddd_pin 0 {vdd}
xpackaged vddd_pin vddd package
vgndd vssd 0 0
xdecd vddd vssd sky130_fd_pr__cap_mim_m3_1 w=224 l=224

* bank rail, as the bias block sets it
vbank vbank_src 0 1.2
rbank vbank_src vbank 1k
xdecb vbank vssa sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* top of the tuning window through a stand-in of the filter's C2
vtune vtune_src 0 {vtune_top}
rtune vtune_src vtune 1k
xc2 vtune vssa sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* top band (code 0) and top tail code (7) from logic drivers
vb0 b0_src 0 0
rb0 b0_src b0 200
vb1 b1_src 0 0
rb1 b1_src b1 200
vb2 b2_src 0 0
rb2 b2_src b2 200
vb3 b3_src 0 0
rb3 b3_src b3 200
vt0 t0_src 0 {vdd}
rt0 t0_src t0 200
vt1 t1_src 0 {vdd}
rt1 t1_src t1 200
vt2 t2_src 0 {vdd}
rt2 t2_src t2 200
vpd pd_src 0 0
rpd pd_src pd 200

* coils
xcoil tank_p tank_n vdda tank_coil q={q}
xtailcoil tail_top tail_bot tail_coil

* Kick the tank differentially to start it. An .ic on a tank node would fight the coil.
ikick tank_n tank_p pulse(0 3m 10p 20p 20p 100p 1)

* oscillator with its buffers, peak detector reference sunk as the bias block does
iipk ipk_ref vssa 10u
xvco tank_p tank_n tail_top tail_bot vtune b0 b1 b2 b3 t0 t1 t2 pd vbank ipk_ref
+ ckp ckn amp_ok amp_high vdda vssa vddd vssd vco

* qdiv clock inputs, 13 fF each
cckp ckp vssd 13f
cckn ckn vssd 13f

.options method=trap
.control
set num_threads=1
tran 4p $&t_stop 0 4p

* frequency over ten periods after the start-up
let t_first = 0
let t_last = 0
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 from=$&t_settle
meas tran t_last when tank=0 rise=11 from=$&t_settle
meas tran tank_max max v(tank_p) from=$&t_settle to=$&t_stop
meas tran tank_min min v(tank_p) from=$&t_settle to=$&t_stop
let f_top_hz = 10/(t_last - t_first)
let top_swing_v = (tank_max - tank_min)/2
echo "f_top_hz = $&f_top_hz"
echo "top_swing_v = $&top_swing_v"
.endc
.end
