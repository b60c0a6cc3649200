# Oscillator decks stop on a step too small

## Seen
The model bench's oscillator decks stopped with "Timestep too small ... trouble with node v.xfixture.vpd#branch" at tt_1v80_27C, once at 6.05 ns at the end of a tail code edge and otherwise at the last time point (38.9 ns, 13 ns), with the maximum step at 4 ps.

## Cause
Two breakpoints that should coincide came out a few zeptoseconds apart, once inside one PULSE source (its pulse width plus both edges against its period) and once at the stop time after a whole number of 4 ps steps. `.options minbreak` merged the first kind but moved the failure to the stop time.

## Fix
Each pulse is 1 ps shorter than its slot, the bits of one code switch a few ps apart, and every transient ends half a maximum step past its nominal stop. The decks then ran at every corner.
