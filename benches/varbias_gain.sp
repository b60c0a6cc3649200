varbias_gain: oscillator at the lock point with a DC current into the gates of one varactor piece

.param band=8 tail=5 vtune=0.85 stop=8n piece=0 inject=0 supply_step=0
.csparam supply={vdd + supply_step}

xosc tank_p tank_n noise_vco band={band} tail={tail} vtune={vtune} short=0

* push the gates of one piece off their taps
iinject_p1 0 xosc.xvco.xcore.gp1 dc {inject*(piece==1)}
iinject_n1 0 xosc.xvco.xcore.gn1 dc {inject*(piece==1)}
iinject_p2 0 xosc.xvco.xcore.gp2 dc {inject*(piece==2)}
iinject_n2 0 xosc.xvco.xcore.gn2 dc {inject*(piece==2)}
iinject_p3 0 xosc.xvco.xcore.gp3 dc {inject*(piece==3)}
iinject_n3 0 xosc.xvco.xcore.gn3 dc {inject*(piece==3)}
iinject_p4 0 xosc.xvco.xcore.gp4 dc {inject*(piece==4)}
iinject_n4 0 xosc.xvco.xcore.gn4 dc {inject*(piece==4)}
iinject_p5 0 xosc.xvco.xcore.gp5 dc {inject*(piece==5)}
iinject_n5 0 xosc.xvco.xcore.gn5 dc {inject*(piece==5)}

* start the tank with one large differential kick
istart tank_n tank_p pulse(0 3m 10p 20p 20p 100p 1)

.options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5
.tran 1p {stop} 0 5p

.control

* step the analog supply for the pushing run
alter @v.xosc.vsupply_a[dc] = $&supply

save v(xosc.vdda) v(tank_p) v(tank_n) v(xosc.xvco.xcore.gp1) v(xosc.xvco.xcore.gn1) v(xosc.xvco.xcore.gp2)
+ v(xosc.xvco.xcore.gn2) v(xosc.xvco.xcore.gp3) v(xosc.xvco.xcore.gn3) v(xosc.xvco.xcore.gp4)
+ v(xosc.xvco.xcore.gn4) v(xosc.xvco.xcore.gp5) v(xosc.xvco.xcore.gn5)
run
wrdata varbias_gain.txt v(xosc.vdda) v(tank_p) v(tank_n) v(xosc.xvco.xcore.gp1) v(xosc.xvco.xcore.gn1)
+ v(xosc.xvco.xcore.gp2) v(xosc.xvco.xcore.gn2) v(xosc.xvco.xcore.gp3) v(xosc.xvco.xcore.gn3)
+ v(xosc.xvco.xcore.gp4) v(xosc.xvco.xcore.gn4) v(xosc.xvco.xcore.gp5) v(xosc.xvco.xcore.gn5)
.endc
.end
