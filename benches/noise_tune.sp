noise_tune: free-running oscillator at one band, tail code and tuning voltage

.param band=8 tail=7 vtune=0.85 stop=8n

xosc tank_p tank_n noise_vco band={band} tail={tail} vtune={vtune} short=0

* start the tank with one large differential kick
istart tank_n tank_p pulse(0 3m 10p 20p 20p 100p 1)

* 5 ps steps read about 3 MHz below the kick decks' 50 steps a cycle at 5.0 GHz
.options klu method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5
.tran 1p {stop} 0 5p

.control
save v(tank_p) v(xosc.ckp)
run
wrdata noise_tune.txt v(tank_p) v(xosc.ckp)
.endc
.end
