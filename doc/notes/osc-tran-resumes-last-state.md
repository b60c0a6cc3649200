# Second transient in a deck starts from the last one

## Seen
In the first tuning sweeps at the typical corner, each deck stepped vtune through several transients with `alter`. Only the first point of a deck had its varactor gates at the ladder taps. Every later point started with tank_p at 2.02 V and the taps 90 mV low, and the Kvco curve came out peaked and shifted.

## Cause
After a transient, the next `tran` in the same ngspice session started from the final state of the previous one rather than from a fresh operating point. The tank swing and the slow gate bias nodes (about 6 ns) carried over into the next point.

## Fix
The bench issues `reset` before the `alter` lines of every point, so each transient begins at its own operating point. Band, code, vtune and temperature are set again after each reset. With that change the gate averages stayed within 10 mV of their taps at every vtune of the typical sweep.
