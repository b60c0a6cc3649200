noise: oscillator charge kicks for the impulse sensitivity function

* oscillator point
.param band=8 tail=5 vtune=0.85 short=0 period=200p

* kicks and tail push
.param kicks=20 cycles=2 steps_per_cycle=50
.param kick_current=2m kick_edge=2p kick_width=3p
.param push_start=1.5n push_current=300u
.param spacing={(cycles + 1/kicks)*period}
.param kick_start={push_start + 9*period}
.param stop={kick_start + kicks*spacing}
.param keep_from={push_start - 3*period}
.param step={period/steps_per_cycle}
.csparam kick_charge={kick_current*(kick_width + kick_edge)}
.csparam kick_first={kick_start + kick_edge + kick_width/2}
.csparam kick_lead={kick_edge + kick_width/2}
.csparam kick_spacing={spacing}
.csparam kicks_count={kicks}
.csparam push_first={push_start}
.csparam push_charge={4*period*push_current}

* kicked, pushed and quiet copies of the oscillator
* All three are solved on the same time steps, so each difference holds its own kicks or pushes.
* The script adds the pushed copy's bias node pushes.
xkicked kicked_p kicked_n noise_vco band={band} tail={tail} vtune={vtune} short={short}
xpushed pushed_p pushed_n noise_vco band={band} tail={tail} vtune={vtune} short={short}
xquiet quiet_p quiet_n noise_vco band={band} tail={tail} vtune={vtune} short={short}

* start each tank with one large differential kick
* An .ic on a tank node would fight the coil.
istart_kicked kicked_n kicked_p pulse(0 3m 10p 20p 20p 100p 1)
istart_pushed pushed_n pushed_p pulse(0 3m 10p 20p 20p 100p 1)
istart_quiet quiet_n quiet_p pulse(0 3m 10p 20p 20p 100p 1)

* push the kicked copy's tail node over four whole cycles, for the DC part of its sensitivity
ipush 0 xkicked.tail_top pulse(0 {push_current} {push_start} 1p 1p {4*period - 1p} 1)

* small kicks of equal charge, each at a later phase of the cycle
* The source repeats, so the run stops where the next kick would start.
ikick kicked_n kicked_p pulse(0 {kick_current} {kick_start} {kick_edge} {kick_edge} {kick_width} {spacing})

* 50 steps a cycle give the same sensitivity as 200 within 0.01 dB, because both copies share every step
.options klu method=trap reltol=1e-3
.tran {step} {stop} {keep_from} {step}

.control
set filetype=binary
run
write noise_osc.raw
print kick_charge kick_first kick_lead kick_spacing kicks_count push_first push_charge
.endc
.end
