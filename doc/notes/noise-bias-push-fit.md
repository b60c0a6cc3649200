# Fitting the bias nodes' sensitivities from one pushed copy

The noise bench measures the DC frequency sensitivity of every sensed bias node on a third copy of the oscillator in the kick run. Each node gets its own push in turn, and the phase that the pushed copy gains over each cycle against the quiet copy is fitted to the change of every node's mean voltage in that cycle. Three versions failed before the present one, all at tt_1v80_27C in the middle of the range (schematic, this branch).

| version | what went wrong | fix |
|---|---|---|
| steps of current into every node, voltage change read as pushed less quiet on the time grid | the copies drift apart in phase, so the difference held up to 53 mV of the carrier on the varactor gates, and the gates' sensitivities came out between -162 and +142 MHz/V | each copy's node voltage is averaged over its own cycle before the difference is taken |
| the same steps, means over each copy's own cycles | a gate behind 11 to 23 kOhm and its tap capacitor only ramps within the run, and ramps that start at different times differ by a constant, so the fit could not tell the gates apart (-706 to +525 MHz/V) | a slow node gets a pulse one gap long and keeps most of its change afterwards, and a fast node keeps its step; the impedance at a tenth of the push frequency tells them apart |
| pulse sources of 20 ps edges | their breakpoints moved the kicked copy against the quiet one, and the tank ISF's fit residual rose from 5e10 to 1.9e11 rad/C | the pushes are behavioural currents with tanh edges of 30 ps, which set no breakpoints, and the residual is back at 5.4e10 |

The push is sized for 30 mV at the time scale of one push, from each node's impedance at that frequency in a small AC deck. The fit is deterministic, so a rerun gives the same figures, and its error shows in other ways. Across the last three versions of the push (10 mV pulses, 30 mV pulses and steps, and the present one) the sum of the ten gate sensitivities read -232, -248 and -255 MHz/V on the 24 x 5 kOhm ladder, and the supply pushing through the sensed nodes -180, -191 and -195 MHz/V. The gates of a mirrored pair should read alike, but at commit 6e6c731 they differ by up to 22 MHz/V (gn3 -52.2 against gp3 -30.2), and two gates read a small positive value (gn2 3.6, gn4 1.0 MHz/V). The sum over the gates of one tap is better held than each gate, which suits the ladder's noise, since the ladder moves both gates of a tap together. The gate resistors' noise adds by the square of each gate's sensitivity, and there the error can reach about 1 dB on the bias nodes' share of L(1 MHz).

The path was checked once against a transient with tools/noise_tone.py. A 1 MHz tone of 0.25 uA was driven into one varactor gate (gp5) in a 1.1 us run of the oscillator alone at the lock point (band 5, tail code 6, 0.808 V, tt_1v80_27C, schematic, commit ab00507). The transient's peak deviation was 35.4 kHz, a sideband of -35.0 dBc. The sensitivities of that commit's noise bench run, with the bias network's AC transfer from the tone to every sensed node, predicted 31.9 kHz, a sideband 0.90 dB lower. The same check on the 24 x 5 kOhm ladder gave 463 kHz against a predicted 414 kHz (0.97 dB lower). The bias node path therefore reads about 1 dB low on this gate. Each transient took about 710 s of CPU, and the check is not part of CI.
