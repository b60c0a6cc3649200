noise_bias: device noise into the tank at bias points of the cycle

* The script adds the include lines: corner, cells, blocks/vco.spice, benches/noise_vco.sp, the
* point (band, tail, vtune, short, f0, points) and the holds. The holds tie the tank to its
* voltages at the selected bias point and every other transistor node through 1 MH, a short at
* DC and open at every frequency analysed here. The tail node is tied hard only for the
* baseband run, because its impedance at twice the carrier is what the tail filter sets.

.param harmonics=5
.csparam points_count={points}
.csparam harmonics_count={harmonics}
.csparam first_harmonic={f0}
.csparam last_harmonic={harmonics*f0}

xosc tank_p tank_n noise_vco band={band} tail={tail} vtune={vtune} short={short}

* differential current into the held tank, and current into the tail node when that is held too
bsense sense 0 v = 0.5*(i(vhold_p) - i(vhold_n))
.param tail_held=0
rhold_tail tail_tie xosc.tail_top {tail_held ? 1m : 1T} noisy=0
btail tail_sense 0 v = i(vhold_tail)

* noise needs an input source with an AC value
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0

.control
set filetype=ascii
let index = 0
while index < points_count
  alterparam point = $&index
  alterparam tail_held = 0
  reset
  noise v(sense) vinput lin $&harmonics_count $&first_harmonic $&last_harmonic 1
  setplot previous
  write noise_harm_{$&index}.raw
  alterparam tail_held = 1
  reset
  noise v(tail_sense) vinput dec 1 1e4 1e8 1
  setplot previous
  write noise_base_{$&index}.raw
  setplot const
  let index = index + 1
end
.endc
.end
