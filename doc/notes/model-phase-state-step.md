# The model's oscillator drifts with the time step

## Seen
With the model loop deck at a 200 ps maximum step and reltol 1e-3 at tt_1v80_27C, the phase error when the reference returned after its 1 µs loss was -445 ps, against -413 ps at 50 ps and reltol 1e-4. relock_us moved from 1.197 µs to 1.171 µs, while the settled error in lock stayed within 0.5 ps.

## Cause
Trapezoidal integration slows a state that turns at w by about (w h)^2 / 12 at a step h. The oscillator's phase state turned at f/64, about 78 MHz, which gives up to 8e-4 at 200 ps. In lock the detector's edges keep most steps short, but during the loss nearly every step is the longest allowed, so the oscillator ran at a different speed than the one the loop had locked to.

## Fix
The phase state now turns at f/256, and fb and cclk are taken from eight and four times its angle (model/fujclk_osc.va). The error is then about 5e-5 at 200 ps. In the model bench at tt_1v80_27C the return error was -412 ps and relock_us 1.203 µs (1.210 µs once the detector deck moved to 10 ps steps), and the loop deck took 97 to 111 s of CPU instead of 228 s.
