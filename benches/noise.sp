noise: oscillator charge kicks for the impulse sensitivity function

* The script adds the include lines: corner, cells, blocks/vco.spice, benches/package.spice,
* benches/noise_vco.sp, the point (band, tail, vtune, short, period) and the nodes to save.

* kicks
.param kicks=8
.param kick_current=2m
.param kick_edge=2p
.param kick_width=3p
.param spacing={(3 + 1/8)*period}
.param push_start=1.5n
.param push_current=300u
.param kick_start={push_start + 9*period}
.param stop={kick_start + (kicks - 1)*spacing + 2.9*period}
.param keep_from={push_start - 3*period}
.csparam kick_charge={kick_current*(kick_width + kick_edge)}
.csparam kick_first={kick_start + kick_edge + kick_width/2}
.csparam kick_spacing={spacing}
.csparam kicks_count={kicks}
.csparam push_first={push_start}
.csparam push_charge={4*period*push_current}

* kicked and quiet copies of the oscillator
* Both are solved on the same time steps, so their difference holds the kicks alone.
xkicked kicked_p kicked_n noise_vco band={band} tail={tail} vtune={vtune} short={short}
xquiet quiet_p quiet_n noise_vco band={band} tail={tail} vtune={vtune} short={short}

* start each tank with one large differential kick
* An .ic on a tank node would fight the coil.
istart_kicked kicked_n kicked_p pulse(0 3m 10p 20p 20p 100p 1)
istart_quiet quiet_n quiet_p pulse(0 3m 10p 20p 20p 100p 1)

* push the kicked copy's tail node over four whole cycles, for the DC part of its sensitivity
ipush 0 xkicked.tail_top pulse(0 {push_current} {push_start} 1p 1p {4*period - 1p} 1)

* small kicks of equal charge, one every spacing, each at a later phase of the cycle
ikick kicked_n kicked_p pulse(0 {kick_current} {kick_start} {kick_edge} {kick_edge} {kick_width} {spacing})

* 200 steps a cycle and trap integration, since the phase steps are under a picosecond
.options method=trap reltol=1e-4
.tran 1p {stop} {keep_from} 1p

.control
set filetype=binary
run
write noise_osc.raw
print kick_charge kick_first kick_spacing kicks_count push_first push_charge
.endc
.end
