# Model ran below the whole IP at the same filter voltage

## Seen
At tt_1v80_27C (loop bench at commit dc48f52) the model started at the whole deck's C1 voltage at lock, 0.8025 V, fell from 15.0 ps to -3.5 ps over the ten cycles, while the transistors fell to 9.7 ps, so model_error_held_pct read 87.4 %. The model's own lock voltage was 0.8084 V, 5.9 mV above the whole deck's. model_agreement held (6.7 %) only because it is judged from the model's own lock voltage.

## Cause
The model's tuning curve is measured on the oscillator alone, and the whole IP runs above the oscillator alone at the same filter voltage. The loop bench's tune run already measured the whole IP's frequency, but only to place C1 for the transistor runs.

## First attempt
The offset was read at vtune's mean over the tune run's last 8 ns, 1.94 MHz at 0.8033 V. The model's lock then came out at 0.8014 V, 1.1 mV below the whole deck's, and model_error_held_pct read 24.4 %. Over that window C2 still relaxes from the start-up kick, and the whole IP's frequency follows vtune by more than Kvco while it does (doc/notes/loop-tune-start-shape.md), so vtune's mean is not where the whole IP holds that frequency once C2 has settled on C1.

## Fix
The tune run reads the offset at C1's mean over the same window, the whole IP's frequency less the preset's tuning curve there. The model's tuning curve is moved by that offset before fit_lock, and the bench prints the model's vtune at lock beside the whole deck's, with the offset (model_vtune_lock_v and offset_mhz).

## Result
At tt_1v80_27C the offset read 1.66 MHz, the model's lock 0.8024 V against the whole deck's 0.8025 V, model_error_held_pct 8.2 % and model_error_pct 6.8 %, with every loop row met (loop bench on this branch, model against schematic). At ss_1v71_125C and ff_1v89_m40C, run once each on this branch, the offset read 1.01 and 0.69 MHz, the model's lock came within 0.1 and 0.2 mV of the whole deck's, model_error_held_pct read 12.3 and 5.9 % and model_error_pct 14.1 and 8.7 %, as in the CI run at commit 311142e, with every loop row met. At typical the bench's CPU was 604 s against 648 s before, which is within the spread of a loaded machine, because the offset adds no simulation.

The model bench's fit, and the values in model/params/, are still of the oscillator alone, since only the loop bench runs the whole IP. The model at the pins must carry the offset as well.
