# Kick steps need a quiet copy of the oscillator

The first impulse-sensitivity run (tt_1v80_27C, band 6, tail code 5, vtune 0.87 V, 24 kicks of 10 fC in one oscillator) fitted a slow drift and one step per kick to the tank's zero crossings. Against a second run without kicks, the fitted steps were wrong by up to 0.005 rad, a third of the largest step and far more than the DC part of the sensitivity. Equal steps at evenly spaced kicks look like a change of frequency, so such a fit cannot separate them from the drift. The kick deck now runs a quiet copy of the oscillator beside the kicked one, on the same time steps, and takes each step from the difference of their edges. The kick source repeats until the run ends, so the run stops within one spacing of the last kick.
