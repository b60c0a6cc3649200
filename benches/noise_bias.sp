noise_bias: device noise into the tank at bias points of the cycle

.param band=8 tail=5 vtune=0.85 short=0 f0=5e9 points=12 harmonics=5
.csparam points_count={points}
.csparam harmonics_count={harmonics}
.csparam first_harmonic={f0}
.csparam last_harmonic={harmonics*f0}

xosc tank_p tank_n noise_vco band={band} tail={tail} vtune={vtune} short={short}

* bias point selector
* The holds read select through pwl tables, so a new point needs an alter and no reset.
vselect select 0 dc 0

* The holds, included by the script, tie the tank to its voltages at the selected point and
* every other transistor node through 1 MH, a short at DC and open at every frequency analysed
* here. The tail node is tied hard only for the baseband run, because its impedance at twice
* the carrier is what the tail filter sets.
vhold_p tank_p hold_p dc 0
vhold_n tank_n hold_n dc 0
vhold_tail tail_tie hold_tail dc 0
rhold_tail tail_tie xosc.tail_top 1T noisy=0

* differential current into the held tank, and current into the held tail node
* The script adds bias_sense, the frequency change (Hz) that the sensed bias nodes' voltages give
* through their measured sensitivities.
bsense sense 0 v = 0.5*(i(vhold_p) - i(vhold_n))
btail tail_sense 0 v = i(vhold_tail)

* noise needs an input source with an AC value
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0

.control
set filetype=ascii
let index = 0
while index < points_count
  alter vselect dc = $&index
  alter rhold_tail = 1T
  noise v(sense) vinput lin $&harmonics_count $&first_harmonic $&last_harmonic 1
  setplot previous
  write noise_harm_{$&index}.raw
  setplot const
  alter rhold_tail = 1m
  noise v(tail_sense) vinput dec 1 1e4 1e8 1
  setplot previous
  write noise_base_{$&index}.raw
  setplot const
  noise v(bias_sense) vinput dec 1 1e4 1e8 1
  setplot previous
  write noise_sense_{$&index}.raw
  setplot const
  let index = index + 1
end

* supply pushing through the sensed nodes, per volt on the die's vdda
alter @v.xosc.vsupply_a[acmag] = 1
ac lin 1 1e4 1e4
let pushing = real(v(bias_sense)/v(xosc.vdda))
echo "supply_pushing = $&pushing"
.endc
.end
