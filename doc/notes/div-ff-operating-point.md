# No operating point at ff with the dividers running

## Seen
After the Y precharge PMOS of qdiv went from 2 to 3 um, every deck that holds the output gate together with running dividers (the divider bench's spacing deck and the gate bench) failed gmin and source stepping at ff_1v89_m40C. ngspice then fell back to its transient operating point, and the spacing deck had not started its transient after 6 minutes of CPU. The same decks with the previous qdiv converged by source stepping, and without the output gate they converged at once.

## Cause
At the operating point both vco_buf outputs sit near mid-supply, so the flops of qdiv and, behind them, the output gate's synchronisers have no defined state. Which widths let the solver find one is a matter of luck. The cause inside the solver was not found.

## Fix
The decks start with vco_buf and qdiv in power-down for the first 0.1 ns, which gives every node a defined level. The operating point then converges by gmin stepping in about 13 s. vco_buf needs about 1.8 ns to produce clocks after a power-down at ss_1v71_125C, so the spacing deck runs to 7.6 ns and opens the gate at 1 ns, and the gate bench wakes its dividers at the start of its 6 ns warm-up.
