# Whole deck at the fast corner spent its time on the operating point

## Seen
The loop bench at ff_1v89_m40C ran out of its 45 minutes in CI and again here. The ten-cycle transistor run alone took over 37 minutes of CPU at ff against 7.7 minutes at typical. A 3 ns copy of the deck with `rusage all` showed why: at typical the operating point converged by dynamic gmin stepping, and 3 ns took 25 s; at ff, dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice fell back to its transient operating point, which had not finished after several minutes.

## Cause
With pd low from the start, the vco_buf outputs rest at their trip points at DC, so the flops of qdiv and div16 and the cross-coupled pairs that pull the phases together sit near their metastable point with high gain, and Newton's method finds no solution at the fast corner. Nothing is wrong with the circuit in time: the same blocks start from power-down in the chip.

## Fix
The whole decks of the loop bench now start as the sequencer starts the IP: pd high, released after 0.2 ns, and the tank kicked 0.1 ns later. With pd high the buffer inputs are pulled to ground and the dividers are reset, so the operating point of the ff deck converges at once (`op` of the same deck). The settling deck takes the same pd step.
