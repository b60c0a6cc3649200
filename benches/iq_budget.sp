* I/Q spacing sensitivity to each device's threshold

* The chain runs from an ideal supply, so that no bond wire ringing adds to the small
* changes that each threshold step makes. The loads on the phases are those of the divider
* bench without the lane row (outgate, div16 input, wire).
.include $ROOT/benches/div16_input.spice
.param freq=5.0e9 swing=0.3 shift=0.01
.param t_stop=4.0n t_save=2.2n max_step=4p
.csparam vdd={vdd} freq={freq} shift={shift}
.csparam t_stop={t_stop} t_save={t_save} max_step={max_step}

* supply
vsupply vddd 0 {vdd}
vground vssd 0 0

* tank drive
vtank_p source_p 0 sin({vdd} {swing} {freq} 0 0 0)
vtank_n source_n 0 sin({vdd} {swing} {freq} 0 0 180)
rtank_p source_p tank_p 20
rtank_n source_n tank_n 20

* controls, buffers awake from the operating point and qdiv released after it
vpd pd 0 0
vrst rst_source 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
rrst rst_source rst 100
vgate_en gate_en 0 {vdd}
vbypass bypass 0 0
vrun run 0 {vdd}
vref ref 0 0

* clock buffers and divider
xbuf tank_p tank_n ckp ckn pd vddd vssd vco_buf
xqdiv ckp ckn rst i q ib qb vddd vssd qdiv

* phase loads: div16 input on i, 150 um of wire each, and the output gate open in PLL mode
xdiv16 i vddd vssd div16_input
cw_i i vssd 15f
cw_q q vssd 15f
cw_ib ib vssd 15f
cw_qb qb vssd 15f
xgate i q ib qb ref gate_en bypass run pd oi oq oib oqb vddd vssd outgate
cw_oi oi vssd 20f
cw_oq oq vssd 20f
cw_oib oib vssd 20f
cw_oqb oqb vssd 20f

.ic v(ckp)=0 v(ckn)=0
.options method=trap gminsteps=20
.control
set num_threads=1
save ckp ckn i q ib qb
echo vdd $&vdd freq $&freq shift $&shift > iq_budget_runs.txt

* run the nominal chain
tran 1p $&t_stop $&t_save $&max_step
wrdata iq_budget_0.txt v(ckp) v(ckn) v(i) v(q) v(ib) v(qb)
echo run 0 nominal 0 0 >> iq_budget_runs.txt
rusage cputime

* Step one device's delvto at a time. The reset comes first, because it undoes every
* alter and gives each transient its own operating point. It also drops every vector, so
* the count and the values go through shell variables.
* The list below is written by tools/iq_budget.py devices.
set index = 0
foreach device m.xbuf.xs1np.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs1pp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs1hp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs2np.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs2pp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs2hp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs3np.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs3pp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs3hp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs4np.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs4pp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs4hp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs5np.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs5pp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs5hp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs6np.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs6pp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs6hp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs7np.msky130_fd_pr__nfet_01v8
+ m.xbuf.xs7pp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs7hp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs8np.msky130_fd_pr__nfet_01v8
+ m.xbuf.xs8pp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs8hp.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs1nn.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs1pn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs1hn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs2nn.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs2pn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs2hn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs3nn.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs3pn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs3hn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs4nn.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs4pn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs4hn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs5nn.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs5pn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs5hn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs6nn.msky130_fd_pr__nfet_01v8_lvt
+ m.xbuf.xs6pn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs6hn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs7nn.msky130_fd_pr__nfet_01v8
+ m.xbuf.xs7pn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs7hn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs8nn.msky130_fd_pr__nfet_01v8
+ m.xbuf.xs8pn.msky130_fd_pr__pfet_01v8
+ m.xbuf.xs8hn.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xrstip.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xap1p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xap1c.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xap1n.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xap2p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xap2c.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xap2x.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xap3p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xap3c.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xap3y.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbp2p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xbp2c.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbp2x.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbp3p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xbp3c.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbp3y.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xan2p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xan2c.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xan2x.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xan3p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xan3c.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xan3y.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbn2p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xbn2c.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbn2x.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbn3p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xbn3c.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbn3y.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xaptn.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xaptp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xapun.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xapup.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xapon.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xapop.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xbptn.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbptp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xbpun.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbpup.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xbpon.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xbpop.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xantn.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xantp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xanun.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xanup.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xanon.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xanop.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xbntn.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbntp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xbnun.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xbnup.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xbnon.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xbnop.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xdz0p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xdz0n.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xdz1p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xdz1n.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xdz2p.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xdz2n.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xdx.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xdc.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xdlqn.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xdlqp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xdmqn.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xdmqp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xdlibn.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xdlibp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xdmibn.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xdmibp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xdlqbn.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xdlqbp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xdmqbn.msky130_fd_pr__nfet_01v8
+ m.xqdiv.xdmqbp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xcapn.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xcapp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xcann.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xcanp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xcbpn.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xcbpp.msky130_fd_pr__pfet_01v8
+ m.xqdiv.xcbnn.msky130_fd_pr__nfet_01v8_lvt
+ m.xqdiv.xcbnp.msky130_fd_pr__pfet_01v8
  let next = $index + 1
  set index = "$&next"
  reset
  let base = @{$device}[delvto]
  alter @{$device}[delvto] = base + $&shift
  let shifted = @{$device}[delvto]
  set base = "$&base"
  set shifted = "$&shifted"
  tran 1p $&t_stop $&t_save $&max_step
  wrdata iq_budget_{$index}.txt v(ckp) v(ckn) v(i) v(q) v(ib) v(qb)
  echo run $index $device $base $shifted >> iq_budget_runs.txt
  echo shifted $index $device
  rusage cputime
end
echo done $index >> iq_budget_runs.txt
echo shifted_devices = $index
.endc
.end
